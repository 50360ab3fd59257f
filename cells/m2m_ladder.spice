* triode unit, every gate at vdd: i = f(vs) - f(vd) holds in these cards only out of saturation
.subckt m2m_unit d g s b
* r_unit 2.47 kohm at tt; 2.25 times the area of 8/4 so the trim held from tt stays within 0.3 lsb at slow
XM d g s b sky130_fd_pr__nfet_01v8_lvt w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends

* trim unit, 1/16 of the main conductance in a quarter of its area
.subckt trim_unit d g s b
* 0.3 % matching is ample for nanoamperes; w = 0.5 um moved p by 0.12 % over the corners
XM d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt m2m_ladder bottom busp busn vdd gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5
+ gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 tp9_0 tn9_0 tp9_1 tn9_1 tp9_2 tn9_2 tp9_3 tn9_3 tp9_4
+ tn9_4 tp9_5 tn9_5 tp9_6 tn9_6 tp9_7 tn9_7 tp8_0 tn8_0 tp8_1 tn8_1 tp8_2 tn8_2 tp8_3
+ tn8_3 tp8_4 tn8_4 tp8_5 tn8_5 tp8_6 tn8_6 tp7_0 tn7_0 tp7_1 tn7_1 tp7_2 tn7_2 tp7_3
+ tn7_3 tp7_4 tn7_4 tp6_0 tn6_0 tp6_1 tn6_1 tp6_2 tn6_2 tp6_3 tn6_3 vss

* main sections, bottom is node 9
* nominal at tt, buses at 0.6 v and 80 ua: bottom 0.405 v, n0 0.600 v, pool 0.538 v, bit 9 0.37 % light
Xstatic9 mid9 vdd bottom vss m2m_unit
Xswp9 busp gp9 mid9 vss m2m_unit
Xswn9 busn gn9 mid9 vss m2m_unit
Xseries9 n8 vdd bottom vss m2m_unit

Xstatic8 mid8 vdd n8 vss m2m_unit
Xswp8 busp gp8 mid8 vss m2m_unit
Xswn8 busn gn8 mid8 vss m2m_unit
Xseries8 n7 vdd n8 vss m2m_unit

Xstatic7 mid7 vdd n7 vss m2m_unit
Xswp7 busp gp7 mid7 vss m2m_unit
Xswn7 busn gn7 mid7 vss m2m_unit
Xseries7 n6 vdd n7 vss m2m_unit

Xstatic6 mid6 vdd n6 vss m2m_unit
Xswp6 busp gp6 mid6 vss m2m_unit
Xswn6 busn gn6 mid6 vss m2m_unit
Xseries6 n5 vdd n6 vss m2m_unit

Xstatic5 mid5 vdd n5 vss m2m_unit
Xswp5 busp gp5 mid5 vss m2m_unit
Xswn5 busn gn5 mid5 vss m2m_unit
Xseries5 n4 vdd n5 vss m2m_unit

Xstatic4 mid4 vdd n4 vss m2m_unit
Xswp4 busp gp4 mid4 vss m2m_unit
Xswn4 busn gn4 mid4 vss m2m_unit
Xseries4 n3 vdd n4 vss m2m_unit

Xstatic3 mid3 vdd n3 vss m2m_unit
Xswp3 busp gp3 mid3 vss m2m_unit
Xswn3 busn gn3 mid3 vss m2m_unit
Xseries3 n2 vdd n3 vss m2m_unit

Xstatic2 mid2 vdd n2 vss m2m_unit
Xswp2 busp gp2 mid2 vss m2m_unit
Xswn2 busn gn2 mid2 vss m2m_unit
Xseries2 n1 vdd n2 vss m2m_unit

Xstatic1 mid1 vdd n1 vss m2m_unit
Xswp1 busp gp1 mid1 vss m2m_unit
Xswn1 busn gn1 mid1 vss m2m_unit
Xseries1 n0 vdd n1 vss m2m_unit

Xstatic0 mid0 vdd n0 vss m2m_unit
Xswp0 busp gp0 mid0 vss m2m_unit
Xswn0 busn gn0 mid0 vss m2m_unit

* termination
Xendlower endmid vdd n0 vss m2m_unit
Xendupper busn vdd endmid vss m2m_unit

* trim pool, 46 main units over the trim network's 18 units of input resistance: p = 1/65.17 at tt
Xpool0 q0 vdd bottom vss m2m_unit
Xpool1 q1 vdd q0 vss m2m_unit
Xpool2 q2 vdd q1 vss m2m_unit
Xpool3 q3 vdd q2 vss m2m_unit
Xpool4 q4 vdd q3 vss m2m_unit
Xpool5 q5 vdd q4 vss m2m_unit
Xpool6 q6 vdd q5 vss m2m_unit
Xpool7 q7 vdd q6 vss m2m_unit
Xpool8 q8 vdd q7 vss m2m_unit
Xpool9 q9 vdd q8 vss m2m_unit
Xpool10 q10 vdd q9 vss m2m_unit
Xpool11 q11 vdd q10 vss m2m_unit
Xpool12 q12 vdd q11 vss m2m_unit
Xpool13 q13 vdd q12 vss m2m_unit
Xpool14 q14 vdd q13 vss m2m_unit
Xpool15 q15 vdd q14 vss m2m_unit
Xpool16 q16 vdd q15 vss m2m_unit
Xpool17 q17 vdd q16 vss m2m_unit
Xpool18 q18 vdd q17 vss m2m_unit
Xpool19 q19 vdd q18 vss m2m_unit
Xpool20 q20 vdd q19 vss m2m_unit
Xpool21 q21 vdd q20 vss m2m_unit
Xpool22 q22 vdd q21 vss m2m_unit
Xpool23 q23 vdd q22 vss m2m_unit
Xpool24 q24 vdd q23 vss m2m_unit
Xpool25 q25 vdd q24 vss m2m_unit
Xpool26 q26 vdd q25 vss m2m_unit
Xpool27 q27 vdd q26 vss m2m_unit
Xpool28 q28 vdd q27 vss m2m_unit
Xpool29 q29 vdd q28 vss m2m_unit
Xpool30 q30 vdd q29 vss m2m_unit
Xpool31 q31 vdd q30 vss m2m_unit
Xpool32 q32 vdd q31 vss m2m_unit
Xpool33 q33 vdd q32 vss m2m_unit
Xpool34 q34 vdd q33 vss m2m_unit
Xpool35 q35 vdd q34 vss m2m_unit
Xpool36 q36 vdd q35 vss m2m_unit
Xpool37 q37 vdd q36 vss m2m_unit
Xpool38 q38 vdd q37 vss m2m_unit
Xpool39 q39 vdd q38 vss m2m_unit
Xpool40 q40 vdd q39 vss m2m_unit
Xpool41 q41 vdd q40 vss m2m_unit
Xpool42 q42 vdd q41 vss m2m_unit
Xpool43 q43 vdd q42 vss m2m_unit
Xpool44 q44 vdd q43 vss m2m_unit
Xpool45 pool vdd q44 vss m2m_unit

* pool split, 8, 4, 1 and 0.5 lsb into the sub-ladders of bits 9 to 6
Xentry9 r9_7 vdd pool vss trim_unit
Xsplit9 s8 vdd pool vss trim_unit
Xentry8 r8_6 vdd s8 vss trim_unit
Xsplit8 s7 vdd s8 vss trim_unit
* 2 lsb dumped evenly on both buses
Xdump7 dmid7 vdd s7 vss trim_unit
Xdumpp7a dp7 vdd dmid7 vss trim_unit
Xdumpp7b busp vdd dp7 vss trim_unit
Xdumpn7a dn7 vdd dmid7 vss trim_unit
Xdumpn7b busn vdd dn7 vss trim_unit
Xsplit7 s6 vdd s7 vss trim_unit
Xentry7 r7_4 vdd s6 vss trim_unit
Xsplit6 s5 vdd s6 vss trim_unit
Xentry6 r6_3 vdd s5 vss trim_unit
* 0.5 lsb dumped evenly on both buses
Xdump5 dmid5 vdd s5 vss trim_unit
Xdumpp5a dp5 vdd dmid5 vss trim_unit
Xdumpp5b busp vdd dp5 vss trim_unit
Xdumpn5a dn5 vdd dmid5 vss trim_unit
Xdumpn5b busn vdd dn5 vss trim_unit

* trim sub-ladder of bit 9, 1/32 lsb on its lowest branch
Xtstatic9_7 tm9_7 vdd r9_7 vss trim_unit
Xtswp9_7 busp tp9_7 tm9_7 vss trim_unit
Xtswn9_7 busn tn9_7 tm9_7 vss trim_unit
Xtseries9_7 r9_6 vdd r9_7 vss trim_unit
Xtstatic9_6 tm9_6 vdd r9_6 vss trim_unit
Xtswp9_6 busp tp9_6 tm9_6 vss trim_unit
Xtswn9_6 busn tn9_6 tm9_6 vss trim_unit
Xtseries9_6 r9_5 vdd r9_6 vss trim_unit
Xtstatic9_5 tm9_5 vdd r9_5 vss trim_unit
Xtswp9_5 busp tp9_5 tm9_5 vss trim_unit
Xtswn9_5 busn tn9_5 tm9_5 vss trim_unit
Xtseries9_5 r9_4 vdd r9_5 vss trim_unit
Xtstatic9_4 tm9_4 vdd r9_4 vss trim_unit
Xtswp9_4 busp tp9_4 tm9_4 vss trim_unit
Xtswn9_4 busn tn9_4 tm9_4 vss trim_unit
Xtseries9_4 r9_3 vdd r9_4 vss trim_unit
Xtstatic9_3 tm9_3 vdd r9_3 vss trim_unit
Xtswp9_3 busp tp9_3 tm9_3 vss trim_unit
Xtswn9_3 busn tn9_3 tm9_3 vss trim_unit
Xtseries9_3 r9_2 vdd r9_3 vss trim_unit
Xtstatic9_2 tm9_2 vdd r9_2 vss trim_unit
Xtswp9_2 busp tp9_2 tm9_2 vss trim_unit
Xtswn9_2 busn tn9_2 tm9_2 vss trim_unit
Xtseries9_2 r9_1 vdd r9_2 vss trim_unit
Xtstatic9_1 tm9_1 vdd r9_1 vss trim_unit
Xtswp9_1 busp tp9_1 tm9_1 vss trim_unit
Xtswn9_1 busn tn9_1 tm9_1 vss trim_unit
Xtseries9_1 r9_0 vdd r9_1 vss trim_unit
Xtstatic9_0 tm9_0 vdd r9_0 vss trim_unit
Xtswp9_0 busp tp9_0 tm9_0 vss trim_unit
Xtswn9_0 busn tn9_0 tm9_0 vss trim_unit
Xtendlower9 tend9 vdd r9_0 vss trim_unit
Xtendupper9 busp vdd tend9 vss trim_unit

* trim sub-ladder of bit 8, 1/32 lsb on its lowest branch
Xtstatic8_6 tm8_6 vdd r8_6 vss trim_unit
Xtswp8_6 busp tp8_6 tm8_6 vss trim_unit
Xtswn8_6 busn tn8_6 tm8_6 vss trim_unit
Xtseries8_6 r8_5 vdd r8_6 vss trim_unit
Xtstatic8_5 tm8_5 vdd r8_5 vss trim_unit
Xtswp8_5 busp tp8_5 tm8_5 vss trim_unit
Xtswn8_5 busn tn8_5 tm8_5 vss trim_unit
Xtseries8_5 r8_4 vdd r8_5 vss trim_unit
Xtstatic8_4 tm8_4 vdd r8_4 vss trim_unit
Xtswp8_4 busp tp8_4 tm8_4 vss trim_unit
Xtswn8_4 busn tn8_4 tm8_4 vss trim_unit
Xtseries8_4 r8_3 vdd r8_4 vss trim_unit
Xtstatic8_3 tm8_3 vdd r8_3 vss trim_unit
Xtswp8_3 busp tp8_3 tm8_3 vss trim_unit
Xtswn8_3 busn tn8_3 tm8_3 vss trim_unit
Xtseries8_3 r8_2 vdd r8_3 vss trim_unit
Xtstatic8_2 tm8_2 vdd r8_2 vss trim_unit
Xtswp8_2 busp tp8_2 tm8_2 vss trim_unit
Xtswn8_2 busn tn8_2 tm8_2 vss trim_unit
Xtseries8_2 r8_1 vdd r8_2 vss trim_unit
Xtstatic8_1 tm8_1 vdd r8_1 vss trim_unit
Xtswp8_1 busp tp8_1 tm8_1 vss trim_unit
Xtswn8_1 busn tn8_1 tm8_1 vss trim_unit
Xtseries8_1 r8_0 vdd r8_1 vss trim_unit
Xtstatic8_0 tm8_0 vdd r8_0 vss trim_unit
Xtswp8_0 busp tp8_0 tm8_0 vss trim_unit
Xtswn8_0 busn tn8_0 tm8_0 vss trim_unit
Xtendlower8 tend8 vdd r8_0 vss trim_unit
Xtendupper8 busn vdd tend8 vss trim_unit

* trim sub-ladder of bit 7, 1/32 lsb on its lowest branch
Xtstatic7_4 tm7_4 vdd r7_4 vss trim_unit
Xtswp7_4 busp tp7_4 tm7_4 vss trim_unit
Xtswn7_4 busn tn7_4 tm7_4 vss trim_unit
Xtseries7_4 r7_3 vdd r7_4 vss trim_unit
Xtstatic7_3 tm7_3 vdd r7_3 vss trim_unit
Xtswp7_3 busp tp7_3 tm7_3 vss trim_unit
Xtswn7_3 busn tn7_3 tm7_3 vss trim_unit
Xtseries7_3 r7_2 vdd r7_3 vss trim_unit
Xtstatic7_2 tm7_2 vdd r7_2 vss trim_unit
Xtswp7_2 busp tp7_2 tm7_2 vss trim_unit
Xtswn7_2 busn tn7_2 tm7_2 vss trim_unit
Xtseries7_2 r7_1 vdd r7_2 vss trim_unit
Xtstatic7_1 tm7_1 vdd r7_1 vss trim_unit
Xtswp7_1 busp tp7_1 tm7_1 vss trim_unit
Xtswn7_1 busn tn7_1 tm7_1 vss trim_unit
Xtseries7_1 r7_0 vdd r7_1 vss trim_unit
Xtstatic7_0 tm7_0 vdd r7_0 vss trim_unit
Xtswp7_0 busp tp7_0 tm7_0 vss trim_unit
Xtswn7_0 busn tn7_0 tm7_0 vss trim_unit
Xtendlower7 tend7 vdd r7_0 vss trim_unit
Xtendupper7 busp vdd tend7 vss trim_unit

* trim sub-ladder of bit 6, 1/32 lsb on its lowest branch
Xtstatic6_3 tm6_3 vdd r6_3 vss trim_unit
Xtswp6_3 busp tp6_3 tm6_3 vss trim_unit
Xtswn6_3 busn tn6_3 tm6_3 vss trim_unit
Xtseries6_3 r6_2 vdd r6_3 vss trim_unit
Xtstatic6_2 tm6_2 vdd r6_2 vss trim_unit
Xtswp6_2 busp tp6_2 tm6_2 vss trim_unit
Xtswn6_2 busn tn6_2 tm6_2 vss trim_unit
Xtseries6_2 r6_1 vdd r6_2 vss trim_unit
Xtstatic6_1 tm6_1 vdd r6_1 vss trim_unit
Xtswp6_1 busp tp6_1 tm6_1 vss trim_unit
Xtswn6_1 busn tn6_1 tm6_1 vss trim_unit
Xtseries6_1 r6_0 vdd r6_1 vss trim_unit
Xtstatic6_0 tm6_0 vdd r6_0 vss trim_unit
Xtswp6_0 busp tp6_0 tm6_0 vss trim_unit
Xtswn6_0 busn tn6_0 tm6_0 vss trim_unit
Xtendlower6 tend6 vdd r6_0 vss trim_unit
Xtendupper6 busn vdd tend6 vss trim_unit

.ends
