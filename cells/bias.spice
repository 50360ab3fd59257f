.subckt bias ibias slow rst_n vbus vcm ib_cmp ib_ref ib_out vdd vss
* input mirror, four units of 2.5 ua, long for matching
XMi ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Cwibias ibias vss 10f

* mode and reset inverters
XInvp slow_n slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XInvn slow_n slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRstp rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRstn rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* comparator bias, 2.5 ua units, three cut in slow mode
XMc0 ib_cmp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1 c1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2 c2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc3 c3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSc1 ib_cmp slow_n c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSc2 ib_cmp slow_n c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSc3 ib_cmp slow_n c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwib_cmp ib_cmp vss 20f

* reference buffer bias, 2.5 ua units, three cut in slow mode
XMr0 ib_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr1 r1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2 r2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr3 r3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSr1 ib_ref slow_n r1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr2 ib_ref slow_n r2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr3 ib_ref slow_n r3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwib_ref ib_ref vss 20f

* output stage bias, one unit in both modes, dac_output scales it with the mode itself
XMo0 ib_out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwib_out ib_out vss 20f

* reference divider, vcm at 27/33 and vbus at 11/33 of vdd
* 30 kohm units, 1.8 ua at 1.8 v
XRd1 vdd d1 vss sky130_fd_pr__res_high_po w=1 l=91
XRd2 d1 d2 vss sky130_fd_pr__res_high_po w=1 l=91
XRd3 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=91
XRd4 d3 d4 vss sky130_fd_pr__res_high_po w=1 l=91
XRd5 d4 d5 vss sky130_fd_pr__res_high_po w=1 l=91
XRd6 d5 vcm vss sky130_fd_pr__res_high_po w=1 l=91
XRd7 vcm d7 vss sky130_fd_pr__res_high_po w=1 l=91
XRd8 d7 d8 vss sky130_fd_pr__res_high_po w=1 l=91
XRd9 d8 d9 vss sky130_fd_pr__res_high_po w=1 l=91
XRd10 d9 d10 vss sky130_fd_pr__res_high_po w=1 l=91
XRd11 d10 d11 vss sky130_fd_pr__res_high_po w=1 l=91
XRd12 d11 d12 vss sky130_fd_pr__res_high_po w=1 l=91
XRd13 d12 d13 vss sky130_fd_pr__res_high_po w=1 l=91
XRd14 d13 d14 vss sky130_fd_pr__res_high_po w=1 l=91
XRd15 d14 d15 vss sky130_fd_pr__res_high_po w=1 l=91
XRd16 d15 d16 vss sky130_fd_pr__res_high_po w=1 l=91
XRd17 d16 d17 vss sky130_fd_pr__res_high_po w=1 l=91
XRd18 d17 d18 vss sky130_fd_pr__res_high_po w=1 l=91
XRd19 d18 d19 vss sky130_fd_pr__res_high_po w=1 l=91
XRd20 d19 d20 vss sky130_fd_pr__res_high_po w=1 l=91
XRd21 d20 d21 vss sky130_fd_pr__res_high_po w=1 l=91
XRd22 d21 vbus vss sky130_fd_pr__res_high_po w=1 l=91
XRd23 vbus d23 vss sky130_fd_pr__res_high_po w=1 l=91
XRd24 d23 d24 vss sky130_fd_pr__res_high_po w=1 l=91
XRd25 d24 d25 vss sky130_fd_pr__res_high_po w=1 l=91
XRd26 d25 d26 vss sky130_fd_pr__res_high_po w=1 l=91
XRd27 d26 d27 vss sky130_fd_pr__res_high_po w=1 l=91
XRd28 d27 d28 vss sky130_fd_pr__res_high_po w=1 l=91
XRd29 d28 d29 vss sky130_fd_pr__res_high_po w=1 l=91
XRd30 d29 d30 vss sky130_fd_pr__res_high_po w=1 l=91
XRd31 d30 d31 vss sky130_fd_pr__res_high_po w=1 l=91
XRd32 d31 d32 vss sky130_fd_pr__res_high_po w=1 l=91
XRd33 d32 vss vss sky130_fd_pr__res_high_po w=1 l=91

* 10 pf, a summing node kicked 30 mv alone moves vcm by 9 mv
XCc vcm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Cwvcm vcm vss 30f
* 4 pf against kicks from the amplifier inputs
XCb vbus vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
Cwvbus vbus vss 20f

* wake-up divider, the same 33-unit ratio at 1/8 of the resistance, on only while rst_n is low
* The end units are shortened by the on-resistance of their switches (about 150 and 70 ohm at tt),
* so the taps match the main divider. Wider switches leaked enough at ff, 85 c to move vbus by 0.14 %.
XPw wtop rstb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.48 pd=22.9 ps=27.48
XRw1 wtop w1 vss sky130_fd_pr__res_high_po w=1 l=10.66
XRw2 w1 w2 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw3 w2 w3 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw4 w3 w4 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw5 w4 w5 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw6 w5 wcm vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw7 wcm w7 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw8 w7 w8 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw9 w8 w9 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw10 w9 w10 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw11 w10 w11 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw12 w11 w12 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw13 w12 w13 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw14 w13 w14 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw15 w14 w15 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw16 w15 w16 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw17 w16 w17 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw18 w17 w18 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw19 w18 w19 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw20 w19 w20 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw21 w20 w21 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw22 w21 wbus vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw23 wbus w23 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw24 w23 w24 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw25 w24 w25 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw26 w25 w26 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw27 w26 w27 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw28 w27 w28 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw29 w28 w29 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw30 w29 w30 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw31 w30 w31 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw32 w31 w32 vss sky130_fd_pr__res_high_po w=1 l=11.1
XRw33 w32 wbot vss sky130_fd_pr__res_high_po w=1 l=10.9
XNw wbot rst vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.58 ps=23.16
* small transmission gates, so that their charge on release stays below 0.01 % of vcm and vbus
XTcmn vcm rst wcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTcmp vcm rstb wcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, with a dummy that takes back its channel charge at release
XTbsn vbus rst wbus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDbsn vbus rstb vbus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTbsp vbus rstb wbus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
