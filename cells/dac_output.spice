* mode-scaled bias rails
.subckt out_bias ib slow pb nb vdd vss
* ib sinks 2.5 ua, lvt keeps it 0.7 v under vdd at the slow corner
XMterm ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cwib ib vss 20f

* nb carries 1 ua in fast mode, three of its four units are cut in slow mode
XMn0 nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn1 nu1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSn1 nb slow nu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 nu2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSn2 nb slow nu2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3 nu3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSn3 nb slow nu3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwnb nb vss 20f

* pb follows nb, so every pmos source scales with the mode
XMpfeed pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwpb pb vss 20f
.ends

.subckt bus_amp bus ref gate trim trimref pb nb vdd vss
* 4 ua tail
XMtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* lvt pair, weak inversion
XMsense dsense bus tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMref dref ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* offset trim pair, 1 ua tail
* narrow and long, so it has about 1/25 of the main pair's gm and a range near 13 mv
XMtrimtail trimtail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtrim dref trim trimtail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrimref dsense trimref trimtail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode loads, mirrored threefold to the output for slew
XMdsense dsense dsense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdref dreffoot dref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcross pmirror dsense vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMpull pullfoot dref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMpdiode pmirrorfoot pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMpush pushfoot pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* wide-swing cascodes on both mirrors
* The slow balance loop no longer removes the input error within a conversion step, so the
* cascodes cut the code-dependent part of it about threefold.
* short, so their poles stay well above the crossover
XMpcasin pmirror pcas pmirrorfoot vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
XMpcas gate pcas pushfoot vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
XMncasin dref ncas dreffoot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMncas gate ncas pullfoot vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32

* cascode bias, 1 ua each from the mode-scaled rails
XMncasbias ncas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak diode, so the pull device keeps 0.15 to 0.35 v
XMncasdiode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpcasbias pcas nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak diode, so the push device keeps 0.1 to 0.3 v
XMpcasdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwcas pcas vss 5f

* dominant pole
* 24 kohm, a zero near 8 mhz that returns the phase taken by the mirror, cascode and bus poles,
* low enough to help the slow mode, whose crossover is near 3 to 6 mhz
XRzero gate zero vss sky130_fd_pr__res_high_po w=1 l=72
* 0.8 pf, crossover at 13 to 23 mhz in fast mode
XCgate zero vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwgate gate vss 5f
.ends

.subckt balance_amp busp busn corr bal0 bal1 bal2 bal3 bal4 bal5 bal6 pb vdd vss
* 2 ua tail
XMtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* large lvt pair in weak inversion, its offset is mostly threshold mismatch
XMp diode busp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMn first busn tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMdiode diode diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmirror first diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwfirst first vss 5f

* second stage
* eight diode units at eight times the diode current, so first rests at the diode voltage in both modes
XMgain corr first vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* eight units of pb
XMload corr pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* miller integrator
* about 1/gm of the second stage in fast mode, which moves its right half-plane zero out of the loop
XRzero first zero vss sky130_fd_pr__res_high_po w=1 l=12
* 4 pf, about 60 khz of loop bandwidth in fast mode through the trim pair of the busp amplifier
XCmiller zero corr sky130_fd_pr__cap_mim_m3_1 w=45 l=45
Cwcorr corr vss 10f

* trim reference, 1/60 of pb, about 17 uv a step
XMtref tref pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtdiode tref tref vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=128 ad=9.28 as=9.425 pd=101.1 ps=102.7
Cwtref tref vss 5f

* binary trim sinks on fingers of the diode's unit, each steered to the diode or to first
* the fixed unit on first puts the balance point near code 64
XMtrim0 tr0 tref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSa0 diode bal0 tr0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSb0 first baln0 tr0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIp0 baln0 bal0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn0 baln0 bal0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrim1 tr1 tref vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=4 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XSa1 diode bal1 tr1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSb1 first baln1 tr1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIp1 baln1 bal1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn1 baln1 bal1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrim2 tr2 tref vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=4 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XSa2 diode bal2 tr2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSb2 first baln2 tr2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIp2 baln2 bal2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn2 baln2 bal2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrim3 tr3 tref vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=4 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9
XSa3 diode bal3 tr3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSb3 first baln3 tr3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIp3 baln3 bal3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn3 baln3 bal3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrim4 tr4 tref vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=4 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22
XSa4 diode bal4 tr4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSb4 first baln4 tr4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIp4 baln4 bal4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn4 baln4 bal4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrim5 tr5 tref vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=4 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XSa5 diode bal5 tr5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSb5 first baln5 tr5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIp5 baln5 bal5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn5 baln5 bal5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrim6 tr6 tref vss vss sky130_fd_pr__nfet_01v8 w=32.0 l=4 nf=64 ad=4.64 as=4.785 pd=50.56 ps=52.14
XSa6 diode bal6 tr6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSb6 first baln6 tr6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIp6 baln6 bal6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn6 baln6 bal6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtfix first tref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.subckt bus_cascode bus gate drain nb vdd vss
* wide lvt, the gate stays near 1.3 v at 82 ua in the slow corner
XMcas drain gate bus vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
* 16 units of nb, so the idle bus (about 3.5 pf) settles within 10 ns at the fast corner
XMsink bus nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* r_l = 3 r_ref / (1 - p), p = 1/64.92 the trim pool's share at tt
* each third is r_ref's strip lengthened to 2.5 kohm x 64.92/63.92, the head resistance included
XRload1 vdd load1 vss sky130_fd_pr__res_high_po w=2.85 l=21.00
XRload2 load1 load2 vss sky130_fd_pr__res_high_po w=2.85 l=21.00
XRload3 load2 drain vss sky130_fd_pr__res_high_po w=2.85 l=21.00
Cwdrain drain vss 10f
Cwbus bus vss 20f
.ends

.subckt dac_output busp busn dacp dacn vbus bal0 bal1 bal2 bal3 bal4 bal5 bal6 slow balance_en ib vdd vss
Xbias ib slow pb nb vdd vss out_bias

* busn held at vbus, drives dacp
Xampn busn vbus gaten vbus vbus pb nb vdd vss bus_amp
Xcasn busn gaten dacp nb vdd vss bus_cascode

* busp follows busn directly, drives dacn
* the balance amplifier only trims the offset of the busp amplifier, through its trim pair
Xbalance busp busn corr bal0 bal1 bal2 bal3 bal4 bal5 bal6 pb vdd vss balance_amp
Xampp busp busn gatep corr vbus pb nb vdd vss bus_amp
Xcasp busp gatep dacn nb vdd vss bus_cascode
.ends
