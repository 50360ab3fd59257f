* bias from ib
.subckt bus_bias ib nb vdd vss
* lvt keeps ib near vdd - 0.76 v at the slow corner
XMterm ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 4 ua
XMcopy nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* near weak inversion, so the amplifier tail needs only 0.1 v
XMdiode nb nb vss vss sky130_fd_pr__nfet_01v8 w=36 l=4 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* wire, estimate
Cwnb nb vss 20f
.ends

* regulator amplifier
.subckt bus_amp bus vbus gate nb vdd vss
* 16 ua, tail sits near 0.15 v at the slow corner
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=144 l=4 nf=4 ad=20.88 as=31.32 pd=145.16 ps=217.74
* lvt pair for inputs at 0.75 v
XMref mirror vbus tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMsense gate bus tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* small, so the mirror pole stays far above 30 mhz
XMload mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dominant pole, about 0.45 pf
XCcomp gate vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* wire, estimate
Cwgate gate vss 5f
.ends

* cascode, load and standing sink
.subckt bus_cascode bus gate drain nb vdd vss
* wide lvt, the gate stays near 1.46 v at 92 ua in the slow corner
XMcas drain gate bus vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=31.16 ps=46.74
* 12 ua standing current, 4 ua left only 37 degrees at code 0
XMsink bus nb vss vss sky130_fd_pr__nfet_01v8 w=108 l=4 nf=3 ad=20.88 as=20.88 pd=145.16 ps=145.16
* r_l = 3 r_ref / (1 - f) with f = 1/129, the trim pool's share of i_ref at tt
* each third is r_ref's strip lengthened to 2.5 kohm x 129/128, the fixed head resistance included
XRload1 vdd load1 vss sky130_fd_pr__res_high_po w=2.85 l=20.83
XRload2 load1 load2 vss sky130_fd_pr__res_high_po w=2.85 l=20.83
XRload3 load2 drain vss sky130_fd_pr__res_high_po w=2.85 l=20.83
* wire, estimate
Cwdrain drain vss 10f
.ends

.subckt dac_output busp busn dacp dacn vbus ib vdd vss
Xbias ib nb vdd vss bus_bias

* busp drives dacn
Xampp busp vbus gatep nb vdd vss bus_amp
Xcasp busp gatep dacn nb vdd vss bus_cascode

* busn drives dacp
Xampn busn vbus gaten nb vdd vss bus_amp
Xcasn busn gaten dacp nb vdd vss bus_cascode
.ends
