.subckt refbuf_div vref vr6 vss
* six equal units, 1.2 mohm, ratio error 0.09 % sigma
XR1 vref t1 vss sky130_fd_pr__res_high_po w=1 l=620
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=620
XR3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=620
XR4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=620
XR5 t4 vr6 vss sky130_fd_pr__res_high_po w=1 l=620
XR6 vr6 vss vss sky130_fd_pr__res_high_po w=1 l=620

XCf vr6 vss sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5
* 12 pf, kT/C of the divider 19 uv at 85 c
Cwvr6 vr6 vss 5f
* wire, estimate
.ends

.subckt refbuf_amp inp inn out ib vdd vss
* bias, 10 ua fast and 2.5 ua slow out of ib
XMb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* lvt keeps ib near vdd - 0.8 v at the slow corner
XRf ib bf vss sky130_fd_pr__res_high_po w=1 l=600
XCb bf vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60
* 190 kohm and 7 pf filter the bias noise below the loop bandwidth
XMt tail bf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half the bias, 5 ua tail
XMl out bf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* equal to the bias, 10 ua second stage

* input pair
XM1 x1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=12 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XM2 x2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=12 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* 768 um2 each, 0.4 mv vt sigma per device, for the gain error budget

* mirror load
XM3 x2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 x1 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* low gm against the pair for noise, x1 stays 0.2 v below the pair sources at ff

* second stage
XM5 out x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=20 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* four times the load at its density, so no systematic offset

* miller compensation
XRz x1 z vss sky130_fd_pr__res_high_po w=1 l=110
* 35 kohm, about (1 + cg/cc)/gm of the second stage in fast mode
XCc z out sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
* 16 pf, sets 200 khz unity gain and the in-band noise
Cwx1 x1 vss 2f
* wire, estimate
.ends

.subckt refbuf_sink g bottom s vss
XMs bottom g s vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* wide for gm, its noise reaches s above the loop bandwidth
XRref s vss vss sky130_fd_pr__res_high_po w=2.85 l=20.66
* 2.5 kohm, the unit width of the load resistors

* gate filter
XCg g vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* 20 pf, band-limits the output stage noise that m_s passes to s

Cwg g vss 3f
* wire, estimate
Cws s vss 3f
* wire, estimate
Cwbottom bottom vss 10f
* wire, estimate
.ends

.subckt refbuf vref bottom s ib vdd vss
Xdiv vref vr6 vss refbuf_div
Xamp vr6 s g ib vdd vss refbuf_amp
Xsink g bottom s vss refbuf_sink
.ends
