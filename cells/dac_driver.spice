.subckt drv_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.subckt drv_inv_strong a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* fast rise, slow fall
.subckt drv_skew a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak pull-down keeps gp and gn from being low together
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* y = not(a1 a2 + b1 b2), fast rise, slow fall
.subckt drv_aoi a1 a2 b1 b2 y vdd vss
XMpa1 m a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpa2 m a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb1 y b1 m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb2 y b2 m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMna1 y a1 na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMna2 na a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb1 y b1 nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb2 nb b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* the supply comes first: ngspice 45 in hsa mode lost a vdd port at position 103
.subckt dac_driver vdd vss d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t9_0 t9_1 t9_2 t9_3 t9_4 t9_5 t9_6 t9_7
+ t8_0 t8_1 t8_2 t8_3 t8_4 t8_5 t8_6 t7_0 t7_1 t7_2 t7_3 t7_4 t6_0 t6_1 t6_2 t6_3 gp0 gn0
+ gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 tp9_0 tn9_0
+ tp9_1 tn9_1 tp9_2 tn9_2 tp9_3 tn9_3 tp9_4 tn9_4 tp9_5 tn9_5 tp9_6 tn9_6 tp9_7 tn9_7
+ tp8_0 tn8_0 tp8_1 tn8_1 tp8_2 tn8_2 tp8_3 tn8_3 tp8_4 tn8_4 tp8_5 tn8_5 tp8_6 tn8_6
+ tp7_0 tn7_0 tp7_1 tn7_1 tp7_2 tn7_2 tp7_3 tn7_3 tp7_4 tn7_4 tp6_0 tn6_0 tp6_1 tn6_1
+ tp6_2 tn6_2 tp6_3 tn6_3

* main bits, every gate one 12/6 switch unit and its wire
Xfirst9 d9 db9 vdd vss drv_inv_strong
Xsecond9 db9 dd9 vdd vss drv_inv_strong
Xgp9 db9 gp9 vdd vss drv_skew
Xgn9 dd9 gn9 vdd vss drv_skew
Cwgp9 gp9 vss 5f
Cwgn9 gn9 vss 5f

Xfirst8 d8 db8 vdd vss drv_inv_strong
Xsecond8 db8 dd8 vdd vss drv_inv_strong
Xgp8 db8 gp8 vdd vss drv_skew
Xgn8 dd8 gn8 vdd vss drv_skew
Cwgp8 gp8 vss 5f
Cwgn8 gn8 vss 5f

Xfirst7 d7 db7 vdd vss drv_inv_strong
Xsecond7 db7 dd7 vdd vss drv_inv_strong
Xgp7 db7 gp7 vdd vss drv_skew
Xgn7 dd7 gn7 vdd vss drv_skew
Cwgp7 gp7 vss 5f
Cwgn7 gn7 vss 5f

Xfirst6 d6 db6 vdd vss drv_inv_strong
Xsecond6 db6 dd6 vdd vss drv_inv_strong
Xgp6 db6 gp6 vdd vss drv_skew
Xgn6 dd6 gn6 vdd vss drv_skew
Cwgp6 gp6 vss 5f
Cwgn6 gn6 vss 5f

Xfirst5 d5 db5 vdd vss drv_inv_strong
Xsecond5 db5 dd5 vdd vss drv_inv_strong
Xgp5 db5 gp5 vdd vss drv_skew
Xgn5 dd5 gn5 vdd vss drv_skew
Cwgp5 gp5 vss 5f
Cwgn5 gn5 vss 5f

Xfirst4 d4 db4 vdd vss drv_inv_strong
Xsecond4 db4 dd4 vdd vss drv_inv_strong
Xgp4 db4 gp4 vdd vss drv_skew
Xgn4 dd4 gn4 vdd vss drv_skew
Cwgp4 gp4 vss 5f
Cwgn4 gn4 vss 5f

Xfirst3 d3 db3 vdd vss drv_inv_strong
Xsecond3 db3 dd3 vdd vss drv_inv_strong
Xgp3 db3 gp3 vdd vss drv_skew
Xgn3 dd3 gn3 vdd vss drv_skew
Cwgp3 gp3 vss 5f
Cwgn3 gn3 vss 5f

Xfirst2 d2 db2 vdd vss drv_inv_strong
Xsecond2 db2 dd2 vdd vss drv_inv_strong
Xgp2 db2 gp2 vdd vss drv_skew
Xgn2 dd2 gn2 vdd vss drv_skew
Cwgp2 gp2 vss 5f
Cwgn2 gn2 vss 5f

Xfirst1 d1 db1 vdd vss drv_inv_strong
Xsecond1 db1 dd1 vdd vss drv_inv_strong
Xgp1 db1 gp1 vdd vss drv_skew
Xgn1 dd1 gn1 vdd vss drv_skew
Cwgp1 gp1 vss 5f
Cwgn1 gn1 vss 5f

Xfirst0 d0 db0 vdd vss drv_inv_strong
Xsecond0 db0 dd0 vdd vss drv_inv_strong
Xgp0 db0 gp0 vdd vss drv_skew
Xgn0 dd0 gn0 vdd vss drv_skew
Cwgp0 gp0 vss 5f
Cwgn0 gn0 vss 5f

* trim bit 9, a branch follows d9 when its trim bit is set
Xtb9_0 t9_0 tb9_0 vdd vss drv_inv
Xtp9_0 dd9 tb9_0 db9 t9_0 tp9_0 vdd vss drv_aoi
Xtn9_0 dd9 t9_0 db9 tb9_0 tn9_0 vdd vss drv_aoi
Xtb9_1 t9_1 tb9_1 vdd vss drv_inv
Xtp9_1 dd9 tb9_1 db9 t9_1 tp9_1 vdd vss drv_aoi
Xtn9_1 dd9 t9_1 db9 tb9_1 tn9_1 vdd vss drv_aoi
Xtb9_2 t9_2 tb9_2 vdd vss drv_inv
Xtp9_2 dd9 tb9_2 db9 t9_2 tp9_2 vdd vss drv_aoi
Xtn9_2 dd9 t9_2 db9 tb9_2 tn9_2 vdd vss drv_aoi
Xtb9_3 t9_3 tb9_3 vdd vss drv_inv
Xtp9_3 dd9 tb9_3 db9 t9_3 tp9_3 vdd vss drv_aoi
Xtn9_3 dd9 t9_3 db9 tb9_3 tn9_3 vdd vss drv_aoi
Xtb9_4 t9_4 tb9_4 vdd vss drv_inv
Xtp9_4 dd9 tb9_4 db9 t9_4 tp9_4 vdd vss drv_aoi
Xtn9_4 dd9 t9_4 db9 tb9_4 tn9_4 vdd vss drv_aoi
Xtb9_5 t9_5 tb9_5 vdd vss drv_inv
Xtp9_5 dd9 tb9_5 db9 t9_5 tp9_5 vdd vss drv_aoi
Xtn9_5 dd9 t9_5 db9 tb9_5 tn9_5 vdd vss drv_aoi
Xtb9_6 t9_6 tb9_6 vdd vss drv_inv
Xtp9_6 dd9 tb9_6 db9 t9_6 tp9_6 vdd vss drv_aoi
Xtn9_6 dd9 t9_6 db9 tb9_6 tn9_6 vdd vss drv_aoi
Xtb9_7 t9_7 tb9_7 vdd vss drv_inv
Xtp9_7 dd9 tb9_7 db9 t9_7 tp9_7 vdd vss drv_aoi
Xtn9_7 dd9 t9_7 db9 tb9_7 tn9_7 vdd vss drv_aoi

* trim bit 8, a branch follows d8 when its trim bit is set
Xtb8_0 t8_0 tb8_0 vdd vss drv_inv
Xtp8_0 dd8 tb8_0 db8 t8_0 tp8_0 vdd vss drv_aoi
Xtn8_0 dd8 t8_0 db8 tb8_0 tn8_0 vdd vss drv_aoi
Xtb8_1 t8_1 tb8_1 vdd vss drv_inv
Xtp8_1 dd8 tb8_1 db8 t8_1 tp8_1 vdd vss drv_aoi
Xtn8_1 dd8 t8_1 db8 tb8_1 tn8_1 vdd vss drv_aoi
Xtb8_2 t8_2 tb8_2 vdd vss drv_inv
Xtp8_2 dd8 tb8_2 db8 t8_2 tp8_2 vdd vss drv_aoi
Xtn8_2 dd8 t8_2 db8 tb8_2 tn8_2 vdd vss drv_aoi
Xtb8_3 t8_3 tb8_3 vdd vss drv_inv
Xtp8_3 dd8 tb8_3 db8 t8_3 tp8_3 vdd vss drv_aoi
Xtn8_3 dd8 t8_3 db8 tb8_3 tn8_3 vdd vss drv_aoi
Xtb8_4 t8_4 tb8_4 vdd vss drv_inv
Xtp8_4 dd8 tb8_4 db8 t8_4 tp8_4 vdd vss drv_aoi
Xtn8_4 dd8 t8_4 db8 tb8_4 tn8_4 vdd vss drv_aoi
Xtb8_5 t8_5 tb8_5 vdd vss drv_inv
Xtp8_5 dd8 tb8_5 db8 t8_5 tp8_5 vdd vss drv_aoi
Xtn8_5 dd8 t8_5 db8 tb8_5 tn8_5 vdd vss drv_aoi
Xtb8_6 t8_6 tb8_6 vdd vss drv_inv
Xtp8_6 dd8 tb8_6 db8 t8_6 tp8_6 vdd vss drv_aoi
Xtn8_6 dd8 t8_6 db8 tb8_6 tn8_6 vdd vss drv_aoi

* trim bit 7, a branch follows d7 when its trim bit is set
Xtb7_0 t7_0 tb7_0 vdd vss drv_inv
Xtp7_0 dd7 tb7_0 db7 t7_0 tp7_0 vdd vss drv_aoi
Xtn7_0 dd7 t7_0 db7 tb7_0 tn7_0 vdd vss drv_aoi
Xtb7_1 t7_1 tb7_1 vdd vss drv_inv
Xtp7_1 dd7 tb7_1 db7 t7_1 tp7_1 vdd vss drv_aoi
Xtn7_1 dd7 t7_1 db7 tb7_1 tn7_1 vdd vss drv_aoi
Xtb7_2 t7_2 tb7_2 vdd vss drv_inv
Xtp7_2 dd7 tb7_2 db7 t7_2 tp7_2 vdd vss drv_aoi
Xtn7_2 dd7 t7_2 db7 tb7_2 tn7_2 vdd vss drv_aoi
Xtb7_3 t7_3 tb7_3 vdd vss drv_inv
Xtp7_3 dd7 tb7_3 db7 t7_3 tp7_3 vdd vss drv_aoi
Xtn7_3 dd7 t7_3 db7 tb7_3 tn7_3 vdd vss drv_aoi
Xtb7_4 t7_4 tb7_4 vdd vss drv_inv
Xtp7_4 dd7 tb7_4 db7 t7_4 tp7_4 vdd vss drv_aoi
Xtn7_4 dd7 t7_4 db7 tb7_4 tn7_4 vdd vss drv_aoi

* trim bit 6, a branch follows d6 when its trim bit is set
Xtb6_0 t6_0 tb6_0 vdd vss drv_inv
Xtp6_0 dd6 tb6_0 db6 t6_0 tp6_0 vdd vss drv_aoi
Xtn6_0 dd6 t6_0 db6 tb6_0 tn6_0 vdd vss drv_aoi
Xtb6_1 t6_1 tb6_1 vdd vss drv_inv
Xtp6_1 dd6 tb6_1 db6 t6_1 tp6_1 vdd vss drv_aoi
Xtn6_1 dd6 t6_1 db6 tb6_1 tn6_1 vdd vss drv_aoi
Xtb6_2 t6_2 tb6_2 vdd vss drv_inv
Xtp6_2 dd6 tb6_2 db6 t6_2 tp6_2 vdd vss drv_aoi
Xtn6_2 dd6 t6_2 db6 tb6_2 tn6_2 vdd vss drv_aoi
Xtb6_3 t6_3 tb6_3 vdd vss drv_inv
Xtp6_3 dd6 tb6_3 db6 t6_3 tp6_3 vdd vss drv_aoi
Xtn6_3 dd6 t6_3 db6 tb6_3 tn6_3 vdd vss drv_aoi

.ends
