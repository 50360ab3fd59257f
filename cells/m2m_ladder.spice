.subckt m2m_unit d g s b
* 2 lsb at 3.3 ua per square, saturated from 0.35 v to the bus
XM d g s b sky130_fd_pr__nfet_01v8 w=0.94 l=20 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
.ends

.subckt pool_unit d g s b
* twice m2m_unit, so the pool ladder draws 4 lsb
XM d g s b sky130_fd_pr__nfet_01v8 w=1.88 l=20 nf=1 ad=0.5452 as=0.5452 pd=4.34 ps=4.34
.ends

.subckt m2m_ladder bottom busp busn vg gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6
+ gn6 gp7 gn7 gp8 gn8 gp9 gn9 tp9_0 tn9_0 tp9_1 tn9_1 tp9_2 tn9_2 tp9_3 tn9_3 tp9_4 tn9_4
+ tp9_5 tn9_5 tp8_0 tn8_0 tp8_1 tn8_1 tp8_2 tn8_2 tp8_3 tn8_3 tp8_4 tn8_4 tp7_0 tn7_0
+ tp7_1 tn7_1 tp7_2 tn7_2 tp7_3 tn7_3 tp6_0 tn6_0 tp6_1 tn6_1 tp6_2 tn6_2 vss

* bit groups, every source on bottom: bit k is 2^(k-1) fingers of the unit, one mismatch
* draw for the group, which is the draw of 2^(k-1) separate units in sum
* series stacks under-deliver by about 6 % in this model, so no bit is divided by a ladder
XMbit9 top9 vg bottom vss sky130_fd_pr__nfet_01v8 w=240.64 l=20 nf=256 ad=35.17 as=35.17 pd=317.3 ps=317.3
XMbit8 top8 vg bottom vss sky130_fd_pr__nfet_01v8 w=120.32 l=20 nf=128 ad=17.72 as=17.72 pd=159.9 ps=159.9
XMbit7 top7 vg bottom vss sky130_fd_pr__nfet_01v8 w=60.16 l=20 nf=64 ad=8.996 as=8.996 pd=81.18 ps=81.18
XMbit6 top6 vg bottom vss sky130_fd_pr__nfet_01v8 w=30.08 l=20 nf=32 ad=4.634 as=4.634 pd=41.82 ps=41.82
XMbit5 top5 vg bottom vss sky130_fd_pr__nfet_01v8 w=15.04 l=20 nf=16 ad=2.453 as=2.453 pd=22.14 ps=22.14
XMbit4 top4 vg bottom vss sky130_fd_pr__nfet_01v8 w=7.52 l=20 nf=8 ad=1.363 as=1.363 pd=12.3 ps=12.3
XMbit3 top3 vg bottom vss sky130_fd_pr__nfet_01v8 w=3.76 l=20 nf=4 ad=0.8178 as=0.8178 pd=7.38 ps=7.38
XMbit2 top2 vg bottom vss sky130_fd_pr__nfet_01v8 w=1.88 l=20 nf=2 ad=0.5452 as=0.5452 pd=4.92 ps=4.92
XMbit1 top1 vg bottom vss sky130_fd_pr__nfet_01v8 w=0.94 l=20 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
* bit 0 and the end are two units in series, 4 to 7 % light over the corners (under 0.08 lsb)
Xhalf0a top0 vg half0 vss m2m_unit
Xhalf0b half0 vg bottom vss m2m_unit
Xhalfenda busn vg halfend vss m2m_unit
Xhalfendb halfend vg bottom vss m2m_unit

* main steering
* lvt, a standard device does not turn on at 1.62 v with its source at 0.73 v
XMp9 busp gp9 top9 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn9 busn gn9 top9 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMp8 busp gp8 top8 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn8 busn gn8 top8 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp7 busp gp7 top7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn7 busn gn7 top7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp6 busp gp6 top6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn6 busn gn6 top6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp5 busp gp5 top5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn5 busn gn5 top5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4 busp gp4 top4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn4 busn gn4 top4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 busp gp3 top3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3 busn gn3 top3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 busp gp2 top2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 busn gn2 top2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 busp gp1 top1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 busn gn1 top1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0 busp gp0 top0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn0 busn gn0 top0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim pool, an m-2m ladder of pool units on bottom
* f = 2/514 = 1/257 by conductance, simulated 1/252 at tt, 1/232 slow, 1/270 fast
Xpoolseries2 q2 vg bottom vss pool_unit
Xpoolseries1 q1 vg q2 vss pool_unit
Xpoolseries0 q0 vg q1 vss pool_unit
Xpoollowerend qmid vg q0 vss pool_unit
Xpoolupperend busn vg qmid vss pool_unit

* trim bit 9
Xentry9 r9_5 vg bottom vss pool_unit
Xtrimseries9_5 r9_4 vg r9_5 vss pool_unit
Xtrimseries9_4 r9_3 vg r9_4 vss pool_unit
Xtrimseries9_3 r9_2 vg r9_3 vss pool_unit
Xtrimseries9_2 r9_1 vg r9_2 vss pool_unit
Xtrimseries9_1 r9_0 vg r9_1 vss pool_unit
Xtrimlower9_5 tmid9_5 vg r9_5 vss pool_unit
Xtrimupper9_5 ttop9_5 vg tmid9_5 vss pool_unit
Xtrimlower9_4 tmid9_4 vg r9_4 vss pool_unit
Xtrimupper9_4 ttop9_4 vg tmid9_4 vss pool_unit
Xtrimlower9_3 tmid9_3 vg r9_3 vss pool_unit
Xtrimupper9_3 ttop9_3 vg tmid9_3 vss pool_unit
Xtrimlower9_2 tmid9_2 vg r9_2 vss pool_unit
Xtrimupper9_2 ttop9_2 vg tmid9_2 vss pool_unit
Xtrimlower9_1 tmid9_1 vg r9_1 vss pool_unit
Xtrimupper9_1 ttop9_1 vg tmid9_1 vss pool_unit
Xtrimlower9_0 tmid9_0 vg r9_0 vss pool_unit
Xtrimupper9_0 ttop9_0 vg tmid9_0 vss pool_unit
Xtrimlowerend9 tmidend9 vg r9_0 vss pool_unit
Xtrimupperend9 busn vg tmidend9 vss pool_unit
XMtp9_5 busp tp9_5 ttop9_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_5 busn tn9_5 ttop9_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp9_4 busp tp9_4 ttop9_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_4 busn tn9_4 ttop9_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp9_3 busp tp9_3 ttop9_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_3 busn tn9_3 ttop9_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp9_2 busp tp9_2 ttop9_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_2 busn tn9_2 ttop9_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp9_1 busp tp9_1 ttop9_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_1 busn tn9_1 ttop9_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp9_0 busp tp9_0 ttop9_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_0 busn tn9_0 ttop9_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit 8
Xentry8 r8_4 vg q2 vss pool_unit
Xtrimseries8_4 r8_3 vg r8_4 vss pool_unit
Xtrimseries8_3 r8_2 vg r8_3 vss pool_unit
Xtrimseries8_2 r8_1 vg r8_2 vss pool_unit
Xtrimseries8_1 r8_0 vg r8_1 vss pool_unit
Xtrimlower8_4 tmid8_4 vg r8_4 vss pool_unit
Xtrimupper8_4 ttop8_4 vg tmid8_4 vss pool_unit
Xtrimlower8_3 tmid8_3 vg r8_3 vss pool_unit
Xtrimupper8_3 ttop8_3 vg tmid8_3 vss pool_unit
Xtrimlower8_2 tmid8_2 vg r8_2 vss pool_unit
Xtrimupper8_2 ttop8_2 vg tmid8_2 vss pool_unit
Xtrimlower8_1 tmid8_1 vg r8_1 vss pool_unit
Xtrimupper8_1 ttop8_1 vg tmid8_1 vss pool_unit
Xtrimlower8_0 tmid8_0 vg r8_0 vss pool_unit
Xtrimupper8_0 ttop8_0 vg tmid8_0 vss pool_unit
Xtrimlowerend8 tmidend8 vg r8_0 vss pool_unit
Xtrimupperend8 busn vg tmidend8 vss pool_unit
XMtp8_4 busp tp8_4 ttop8_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn8_4 busn tn8_4 ttop8_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp8_3 busp tp8_3 ttop8_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn8_3 busn tn8_3 ttop8_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp8_2 busp tp8_2 ttop8_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn8_2 busn tn8_2 ttop8_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp8_1 busp tp8_1 ttop8_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn8_1 busn tn8_1 ttop8_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp8_0 busp tp8_0 ttop8_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn8_0 busn tn8_0 ttop8_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit 7
Xentry7 r7_3 vg q1 vss pool_unit
Xtrimseries7_3 r7_2 vg r7_3 vss pool_unit
Xtrimseries7_2 r7_1 vg r7_2 vss pool_unit
Xtrimseries7_1 r7_0 vg r7_1 vss pool_unit
Xtrimlower7_3 tmid7_3 vg r7_3 vss pool_unit
Xtrimupper7_3 ttop7_3 vg tmid7_3 vss pool_unit
Xtrimlower7_2 tmid7_2 vg r7_2 vss pool_unit
Xtrimupper7_2 ttop7_2 vg tmid7_2 vss pool_unit
Xtrimlower7_1 tmid7_1 vg r7_1 vss pool_unit
Xtrimupper7_1 ttop7_1 vg tmid7_1 vss pool_unit
Xtrimlower7_0 tmid7_0 vg r7_0 vss pool_unit
Xtrimupper7_0 ttop7_0 vg tmid7_0 vss pool_unit
Xtrimlowerend7 tmidend7 vg r7_0 vss pool_unit
Xtrimupperend7 busn vg tmidend7 vss pool_unit
XMtp7_3 busp tp7_3 ttop7_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn7_3 busn tn7_3 ttop7_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp7_2 busp tp7_2 ttop7_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn7_2 busn tn7_2 ttop7_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp7_1 busp tp7_1 ttop7_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn7_1 busn tn7_1 ttop7_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp7_0 busp tp7_0 ttop7_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn7_0 busn tn7_0 ttop7_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit 6
Xentry6 r6_2 vg q0 vss pool_unit
Xtrimseries6_2 r6_1 vg r6_2 vss pool_unit
Xtrimseries6_1 r6_0 vg r6_1 vss pool_unit
Xtrimlower6_2 tmid6_2 vg r6_2 vss pool_unit
Xtrimupper6_2 ttop6_2 vg tmid6_2 vss pool_unit
Xtrimlower6_1 tmid6_1 vg r6_1 vss pool_unit
Xtrimupper6_1 ttop6_1 vg tmid6_1 vss pool_unit
Xtrimlower6_0 tmid6_0 vg r6_0 vss pool_unit
Xtrimupper6_0 ttop6_0 vg tmid6_0 vss pool_unit
Xtrimlowerend6 tmidend6 vg r6_0 vss pool_unit
Xtrimupperend6 busn vg tmidend6 vss pool_unit
XMtp6_2 busp tp6_2 ttop6_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn6_2 busn tn6_2 ttop6_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp6_1 busp tp6_1 ttop6_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn6_1 busn tn6_1 ttop6_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp6_0 busp tp6_0 ttop6_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn6_0 busn tn6_0 ttop6_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire, estimate
Cwbusp busp vss 40f
* wire, estimate
Cwbusn busn vss 40f
* wire, estimate
Cwbottom bottom vss 60f
* wire, estimate
Cwvg vg vss 100f
* wire, estimate
Cwtop9 top9 vss 30f
* wire, estimate
Cwtop8 top8 vss 20f
* wire, estimate
Cwtop7 top7 vss 15f
.ends
