.subckt replica_unit d g s b
XM d g s b sky130_fd_pr__nfet_01v8 w=0.94 l=20 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
* copy of m2m_unit, the two must stay equal
.ends

.subckt bias ibias slow vg vbus vcm ib_cmp ib_ref ib_out vdd vss
* input mirror
XMi ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* four units of 2.5 ua, long for matching
Cwibias ibias vss 10f
* wire, estimate

* mode inverter
XInvp slow_n slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XInvn slow_n slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum, it switches once per mode change

* comparator bias, three of four units cut in slow mode
XMc0 ib_cmp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1 c1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2 c2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc3 c3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.5 ua each
XSc1 ib_cmp slow_n c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSc2 ib_cmp slow_n c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSc3 ib_cmp slow_n c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* under 1 mv drop at 2.5 ua
Cwib_cmp ib_cmp vss 20f
* wire, estimate

* reference buffer bias, three of four units cut in slow mode
XMr0 ib_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr1 r1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2 r2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr3 r3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.5 ua each
XSr1 ib_ref slow_n r1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr2 ib_ref slow_n r2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr3 ib_ref slow_n r3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* under 1 mv drop at 2.5 ua
Cwib_ref ib_ref vss 20f
* wire, estimate

* output stage bias
XMo0 ib_out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo1 ib_out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2 ib_out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo3 ib_out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.5 ua each, both modes
Cwib_out ib_out vss 20f
* wire, estimate

* replica feed
XMp pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.5 ua
XPd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XPg0 vg pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XPg1 vg pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XPg2 vg pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XPg3 vg pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* lvt and long, 10 ua with vg up to 1.4 v at 1.62 v

* ladder replica
XU1 vg vg foot vss replica_unit
XU2 vg vg foot vss replica_unit
XU3 vg vg foot vss replica_unit
XU4 vg vg foot vss replica_unit
XU5 vg vg foot vss replica_unit
XU6 vg vg foot vss replica_unit
XU7 vg vg foot vss replica_unit
XU8 vg vg foot vss replica_unit
XU9 vg vg foot vss replica_unit
XU10 vg vg foot vss replica_unit
XU11 vg vg foot vss replica_unit
XU12 vg vg foot vss replica_unit
XU13 vg vg foot vss replica_unit
XU14 vg vg foot vss replica_unit
XU15 vg vg foot vss replica_unit
XU16 vg vg foot vss replica_unit
XU17 vg vg foot vss replica_unit
XU18 vg vg foot vss replica_unit
XU19 vg vg foot vss replica_unit
XU20 vg vg foot vss replica_unit
XU21 vg vg foot vss replica_unit
XU22 vg vg foot vss replica_unit
XU23 vg vg foot vss replica_unit
XU24 vg vg foot vss replica_unit
XU25 vg vg foot vss replica_unit
XU26 vg vg foot vss replica_unit
XU27 vg vg foot vss replica_unit
XU28 vg vg foot vss replica_unit
XU29 vg vg foot vss replica_unit
XU30 vg vg foot vss replica_unit
XU31 vg vg foot vss replica_unit
XU32 vg vg foot vss replica_unit
XU33 vg vg foot vss replica_unit
XU34 vg vg foot vss replica_unit
XU35 vg vg foot vss replica_unit
XU36 vg vg foot vss replica_unit
XU37 vg vg foot vss replica_unit
XU38 vg vg foot vss replica_unit
XU39 vg vg foot vss replica_unit
XU40 vg vg foot vss replica_unit
XU41 vg vg foot vss replica_unit
XU42 vg vg foot vss replica_unit
XU43 vg vg foot vss replica_unit
XU44 vg vg foot vss replica_unit
XU45 vg vg foot vss replica_unit
XU46 vg vg foot vss replica_unit
XU47 vg vg foot vss replica_unit
XU48 vg vg foot vss replica_unit
XU49 vg vg foot vss replica_unit
XU50 vg vg foot vss replica_unit
XU51 vg vg foot vss replica_unit
XU52 vg vg foot vss replica_unit
XU53 vg vg foot vss replica_unit
XU54 vg vg foot vss replica_unit
XU55 vg vg foot vss replica_unit
XU56 vg vg foot vss replica_unit
XU57 vg vg foot vss replica_unit
XU58 vg vg foot vss replica_unit
XU59 vg vg foot vss replica_unit
XU60 vg vg foot vss replica_unit
* 60 units at 9.3 ua run at the current density of the ladder units at 80 ua
XRfoot foot vss vss sky130_fd_pr__res_high_po w=1 l=119
* 38 kohm puts the replica sources at the ladder bottom voltage
XCg vg vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 3 pf, the ladder gates add about 80 pf
Cwvg vg vss 50f
* wire, estimate

* bus reference
XRbg1 vg bg1 vss sky130_fd_pr__res_high_po w=1 l=310
XRbg2 bg1 bg2 vss sky130_fd_pr__res_high_po w=1 l=310
XRbg3 bg2 bg3 vss sky130_fd_pr__res_high_po w=1 l=310
XRbg4 bg3 bg4 vss sky130_fd_pr__res_high_po w=1 l=310
XRbg5 bg4 bg5 vss sky130_fd_pr__res_high_po w=1 l=310
XRbg6 bg5 vbus vss sky130_fd_pr__res_high_po w=1 l=310
XRbc1 vcm bc1 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc2 bc1 bc2 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc3 bc2 bc3 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc4 bc3 bc4 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc5 bc4 bc5 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc6 bc5 bc6 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc7 bc6 bc7 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc8 bc7 bc8 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc9 bc8 bc9 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc10 bc9 bc10 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc11 bc10 bc11 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc12 bc11 bc12 vss sky130_fd_pr__res_high_po w=1 l=310
XRbc13 bc12 vbus vss sky130_fd_pr__res_high_po w=1 l=310
XRbs1 vbus bs1 vss sky130_fd_pr__res_high_po w=1 l=310
XRbs2 bs1 bs2 vss sky130_fd_pr__res_high_po w=1 l=310
XRbs3 bs2 bs3 vss sky130_fd_pr__res_high_po w=1 l=310
XRbs4 bs3 bs4 vss sky130_fd_pr__res_high_po w=1 l=310
XRbs5 bs4 bs5 vss sky130_fd_pr__res_high_po w=1 l=310
XRbs6 bs5 vss vss sky130_fd_pr__res_high_po w=1 l=310
* 100 kohm units, 0.41 vg + 0.19 vcm stays at 0.75 v over the corners
XCb vbus vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* 4 pf against kicks from the regulator inputs
Cwvbus vbus vss 20f
* wire, estimate

* common mode
XRct1 vdd ct1 vss sky130_fd_pr__res_high_po w=1 l=110
XRct2 ct1 vcm vss sky130_fd_pr__res_high_po w=1 l=110
XRcb1 vcm cb1 vss sky130_fd_pr__res_high_po w=1 l=110
XRcb2 cb1 cb2 vss sky130_fd_pr__res_high_po w=1 l=110
XRcb3 cb2 cb3 vss sky130_fd_pr__res_high_po w=1 l=110
XRcb4 cb3 cb4 vss sky130_fd_pr__res_high_po w=1 l=110
XRcb5 cb4 cb5 vss sky130_fd_pr__res_high_po w=1 l=110
XRcb6 cb5 cb6 vss sky130_fd_pr__res_high_po w=1 l=110
XRcb7 cb6 cb7 vss sky130_fd_pr__res_high_po w=1 l=110
XRcb8 cb7 cb8 vss sky130_fd_pr__res_high_po w=1 l=110
XRcb9 cb8 cb9 vss sky130_fd_pr__res_high_po w=1 l=110
XRcb10 cb9 vss vss sky130_fd_pr__res_high_po w=1 l=110
* 36 kohm units, 5 ua at 1.98 v
XCc vcm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* 10 pf, a summing node kicked 30 mv alone moves vcm by 9 mv
Cwvcm vcm vss 30f
* wire, estimate
.ends
