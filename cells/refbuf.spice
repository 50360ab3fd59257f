.subckt refbuf_div vref vr6 s rst_n vdd vss
* six equal units, 1.2 mohm, ratio error 0.09 % sigma
XR1 vref t1 vss sky130_fd_pr__res_high_po w=1 l=620
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=620
XR3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=620
XR4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=620
XR5 t4 vr6 vss sky130_fd_pr__res_high_po w=1 l=620
XR6 vr6 vss vss sky130_fd_pr__res_high_po w=1 l=620

* filter
* 12 pf, kT/C of the divider 19 uv at 85 c
XCf vf vss sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5

* The filter capacitor is charged from s while rst_n is low and joins the tap at release, because
* the divider alone needs 7.6 time constants (15 us) to charge it to 0.05 %.
* minimum, it switches once per reset
XInvp rst_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XInvn rst_b rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, its charge injection is under 0.01 % of vr6 on the 12 pf
XSrun vr6 rst_n vf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpre s rst_b vf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cwvr6 vr6 vss 5f
Cwvf vf vss 5f
Cwrst rst_n vss 5f
.ends

.subckt refbuf_amp inp inn out ib vdd vss
* bias
* 10 ua fast and 2.5 ua slow out of ib, lvt keeps ib near vdd - 0.8 v at the slow corner
XMb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 190 kohm and 7 pf filter the bias noise below the loop bandwidth
XRf ib bf vss sky130_fd_pr__res_high_po w=1 l=600
XCb bf vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60
* half the bias, 5 ua tail
XMt tail bf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal to the bias, 10 ua second stage
XMl out bf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input pair
* 768 um2 each, 0.4 mv vt sigma per device, for the gain error budget
XM1 x1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=12 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XM2 x2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=12 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* mirror load
* low gm against the pair for noise, x1 stays 0.2 v below the pair sources at ff
XM3 x2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 x1 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* second stage
* four times the load at its density, so no systematic offset
XM5 out x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=20 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* miller compensation
* 35 kohm, about (1 + cg/cc)/gm of the second stage in fast mode
XRz x1 z vss sky130_fd_pr__res_high_po w=1 l=110
* 16 pf, sets 200 khz unity gain and the in-band noise
XCc z out sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5

* wire loads
Cwx1 x1 vss 2f
.ends

.subckt refbuf_sink g bottom s vss
* wide for gm, its noise reaches s above the loop bandwidth
XMs bottom g s vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* 2.5 kohm, the unit width of the load resistors
XRref s vss vss sky130_fd_pr__res_high_po w=2.85 l=20.66

* gate filter
* 20 pf, band-limits the output stage noise that M_s passes to s
XCg g vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* wire loads
Cwg g vss 3f
Cws s vss 3f
Cwbottom bottom vss 10f
.ends

.subckt refbuf vref bottom s rst_n ib vdd vss
Xdiv vref vr6 s rst_n vdd vss refbuf_div
Xamp vr6 s g ib vdd vss refbuf_amp
Xsink g bottom s vss refbuf_sink
.ends
