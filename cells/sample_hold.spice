.subckt sample_hold vin vcm dacp dacn xp xn sample vdd vss

* hold and coupling capacitors, top plate (c0) on the summing nodes
* 1 pf sets full scale with c_d
XCsp xp bottom sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* dummy of c_s+ for a matched xn
XCsn xn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* equal to c_s
XCdp xp dacp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCdn xn dacn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* reset to vcm
* settles 2.1 pf within 80 ns at the slow corner
XMresetp xp reset_n vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMresetn xn reset_n vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase generation
* reset driver, first to switch
XMi1n reset_n sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p reset_n sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* long channels and 20 ff loads set the break-before-make gaps
XMi2n delay_a sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p delay_a sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCdelay_a delay_a vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMi3n track delay_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi3p track delay_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCtrack track vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* drives the bootstrap pull-downs
XMi4n track_n track vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi4p track_n track vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* second delay pair for the bottom-plate switch
XMi5n delay_b track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi5p delay_b track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCdelay_b delay_b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMi6n late delay_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi6p late delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XClate late vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bottom gate = nor(sample, late), so it opens at once and closes last
* series pfets four times the nfet width
XMnor1p nor_mid sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor2p bottom_on late nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor1n bottom_on sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnor2n bottom_on late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bottom-plate switch
* about 400 ohm, 0.4 ns on 1 pf
XMbottom bottom bottom_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bootstrapped input switch
* about 300 ohm against the 1 kohm source
XMinput bottom gate vin vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 250 ff, about ten times the gate node
XCboot boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* 1 um charge paths, small next to the 250 ff plates
XMboot_in boost_bottom gate vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMboot_gnd boost_bottom track_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMboot_chg boost_top gate vdd boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um, charges the switch gate within 2 ns
XMboot_on gate boost_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls to the lower plate, not to vss, to keep every gate oxide within vdd
* the nfet must overpower the weak pfet at turn-on
XMboot_gon boost_gate track boost_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMboot_goff boost_gate gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the cascode keeps the pull-down within vdd while the gate is boosted
* 1 um, discharges the switch gate within 2 ns
XMoff_cas gate vdd off_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff off_mid track_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* wire, estimate
Cwxp xp vss 10f
* wire, estimate
Cwxn xn vss 10f
* wire, estimate
Cwbottom bottom vss 5f
* wire, estimate
Cwvin vin vss 10f

.ends
