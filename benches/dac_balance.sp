dac_balance: bus balance at the comparator strobes, DAC chain with SAR searches in fast and slow mode
* written by scripts/dac_balance_deck.py

* each mode runs from its own operating point with reset held; fastrun selects the sources
* of one mode and zeroes the other's, which sit in series with them
.param fastrun = 1
.param high_fast = {vdd*fastrun} high_slow = {vdd*(1 - fastrun)}
.param lsb = {vref/1024}
.param trst = 2e-06
.param tclk_fast = {1/6e+06} tdelay_fast = {tclk_fast/2}
.param tclk_slow = {1/1.5e+06} tdelay_slow = {tclk_slow/2}
* a logic output starts 0.21ns after its clock edge starts, as through the bridges and d_cosim
.func edge_fast(h) {tdelay_fast + h*tclk_fast/2 + 0.21n}
.func edge_slow(h) {tdelay_slow + h*tclk_slow/2 + 0.21n}
.csparam threshold = {vdd/2}
.csparam vr6 = {vref/6}

* supply, reference, bias current, reset
Vsupply vdd 0 {vdd}
Vref_src vref_src 0 {vref}
Rref_src vref_src vref 100
Ibias vdd ibias 10u
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
Rrst rst_src rst_n 1k
Xbuf_reset rst_n rst_buf vdd 0 logic_buffer

* clock
Vclk_fast clk_mid 0 pulse(0 {high_fast} {tdelay_fast} 0.3n 0.3n {tclk_fast/2 - 0.3n} {tclk_fast})
Vclk_slow clk_src clk_mid pulse(0 {high_slow} {tdelay_slow} 0.3n 0.3n {tclk_slow/2 - 0.3n} {tclk_slow})
Rclk clk_src clk 50
Xbuf_clk clk clk_buf vdd 0 logic_buffer

* logic outputs through the converter's buffers
Vsample_fast sample_mid 0 pwl(0 0 {edge_fast(28)} 0 {edge_fast(28) + 0.3n} {high_fast}
+ {edge_fast(31)} {high_fast} {edge_fast(31) + 0.3n} 0
+ {edge_fast(52)} 0 {edge_fast(52) + 0.3n} {high_fast}
+ {edge_fast(55)} {high_fast} {edge_fast(55) + 0.3n} 0
+ {edge_fast(76)} 0 {edge_fast(76) + 0.3n} {high_fast}
+ {edge_fast(79)} {high_fast} {edge_fast(79) + 0.3n} 0
+ {edge_fast(100)} 0 {edge_fast(100) + 0.3n} {high_fast}
+ {edge_fast(103)} {high_fast} {edge_fast(103) + 0.3n} 0)
Vsample_slow sample_src sample_mid pwl(0 0 {edge_slow(10)} 0 {edge_slow(10) + 0.3n} {high_slow}
+ {edge_slow(49)} {high_slow} {edge_slow(49) + 0.3n} 0
+ {edge_slow(70)} 0 {edge_slow(70) + 0.3n} {high_slow}
+ {edge_slow(109)} {high_slow} {edge_slow(109) + 0.3n} 0)
Xbuf_sample sample_src sample vdd 0 logic_buffer
Vstrobe_en_fast strobe_en_mid 0 pwl(0 0 {edge_fast(32)} 0 {edge_fast(32) + 0.3n} {high_fast}
+ {edge_fast(52)} {high_fast} {edge_fast(52) + 0.3n} 0
+ {edge_fast(56)} 0 {edge_fast(56) + 0.3n} {high_fast}
+ {edge_fast(76)} {high_fast} {edge_fast(76) + 0.3n} 0
+ {edge_fast(80)} 0 {edge_fast(80) + 0.3n} {high_fast}
+ {edge_fast(100)} {high_fast} {edge_fast(100) + 0.3n} 0
+ {edge_fast(104)} 0 {edge_fast(104) + 0.3n} {high_fast}
+ {edge_fast(124)} {high_fast} {edge_fast(124) + 0.3n} 0)
Vstrobe_en_slow strobe_en_src strobe_en_mid pwl(0 0
+ {edge_slow(50)} 0 {edge_slow(50) + 0.3n} {high_slow}
+ {edge_slow(70)} {high_slow} {edge_slow(70) + 0.3n} 0
+ {edge_slow(110)} 0 {edge_slow(110) + 0.3n} {high_slow}
+ {edge_slow(130)} {high_slow} {edge_slow(130) + 0.3n} 0)
Xbuf_strobe_en strobe_en_src strobe_en vdd 0 logic_buffer
Vbalance_en_fast balance_en_mid 0 pwl(0 {high_fast}
+ {edge_fast(28)} {high_fast} {edge_fast(28) + 0.3n} 0
+ {edge_fast(30)} 0 {edge_fast(30) + 0.3n} {high_fast}
+ {edge_fast(31)} {high_fast} {edge_fast(31) + 0.3n} 0
+ {edge_fast(54)} 0 {edge_fast(54) + 0.3n} {high_fast}
+ {edge_fast(55)} {high_fast} {edge_fast(55) + 0.3n} 0
+ {edge_fast(78)} 0 {edge_fast(78) + 0.3n} {high_fast}
+ {edge_fast(79)} {high_fast} {edge_fast(79) + 0.3n} 0
+ {edge_fast(102)} 0 {edge_fast(102) + 0.3n} {high_fast}
+ {edge_fast(103)} {high_fast} {edge_fast(103) + 0.3n} 0)
Vbalance_en_slow balance_en_src balance_en_mid pwl(0 {high_slow}
+ {edge_slow(10)} {high_slow} {edge_slow(10) + 0.3n} 0
+ {edge_slow(48)} 0 {edge_slow(48) + 0.3n} {high_slow}
+ {edge_slow(49)} {high_slow} {edge_slow(49) + 0.3n} 0
+ {edge_slow(108)} 0 {edge_slow(108) + 0.3n} {high_slow}
+ {edge_slow(109)} {high_slow} {edge_slow(109) + 0.3n} 0)
Xbuf_balance_en balance_en_src balance_en vdd 0 logic_buffer
Vslow_fast slow_mid 0 0
Vslow_slow slow_src slow_mid pwl(0 0 {edge_slow(10)} 0 {edge_slow(10) + 0.3n} {high_slow})
Xbuf_slow slow_src slow vdd 0 logic_buffer
Vd0_fast d0_mid 0 pwl(0 0 {edge_fast(50)} 0 {edge_fast(50) + 0.3n} {high_fast}
+ {edge_fast(52)} {high_fast} {edge_fast(52) + 0.3n} 0
+ {edge_fast(74)} 0 {edge_fast(74) + 0.3n} {high_fast}
+ {edge_fast(76)} {high_fast} {edge_fast(76) + 0.3n} 0
+ {edge_fast(98)} 0 {edge_fast(98) + 0.3n} {high_fast}
+ {edge_fast(100)} {high_fast} {edge_fast(100) + 0.3n} 0
+ {edge_fast(114)} 0 {edge_fast(114) + 0.3n} {high_fast}
+ {edge_fast(120)} {high_fast} {edge_fast(120) + 0.3n} 0)
Vd0_slow d0_src d0_mid pwl(0 0 {edge_slow(68)} 0 {edge_slow(68) + 0.3n} {high_slow}
+ {edge_slow(70)} {high_slow} {edge_slow(70) + 0.3n} 0
+ {edge_slow(120)} 0 {edge_slow(120) + 0.3n} {high_slow}
+ {edge_slow(126)} {high_slow} {edge_slow(126) + 0.3n} 0)
Xbuf_d0 d0_src d0 vdd 0 logic_buffer
Vd1_fast d1_mid 0 pwl(0 0 {edge_fast(48)} 0 {edge_fast(48) + 0.3n} {high_fast}
+ {edge_fast(50)} {high_fast} {edge_fast(50) + 0.3n} 0
+ {edge_fast(72)} 0 {edge_fast(72) + 0.3n} {high_fast}
+ {edge_fast(74)} {high_fast} {edge_fast(74) + 0.3n} 0
+ {edge_fast(96)} 0 {edge_fast(96) + 0.3n} {high_fast}
+ {edge_fast(100)} {high_fast} {edge_fast(100) + 0.3n} 0
+ {edge_fast(114)} 0 {edge_fast(114) + 0.3n} {high_fast}
+ {edge_fast(120)} {high_fast} {edge_fast(120) + 0.3n} 0)
Vd1_slow d1_src d1_mid pwl(0 0 {edge_slow(66)} 0 {edge_slow(66) + 0.3n} {high_slow}
+ {edge_slow(68)} {high_slow} {edge_slow(68) + 0.3n} 0
+ {edge_slow(120)} 0 {edge_slow(120) + 0.3n} {high_slow}
+ {edge_slow(126)} {high_slow} {edge_slow(126) + 0.3n} 0)
Xbuf_d1 d1_src d1 vdd 0 logic_buffer
Vd2_fast d2_mid 0 pwl(0 0 {edge_fast(46)} 0 {edge_fast(46) + 0.3n} {high_fast}
+ {edge_fast(48)} {high_fast} {edge_fast(48) + 0.3n} 0
+ {edge_fast(70)} 0 {edge_fast(70) + 0.3n} {high_fast}
+ {edge_fast(76)} {high_fast} {edge_fast(76) + 0.3n} 0
+ {edge_fast(94)} 0 {edge_fast(94) + 0.3n} {high_fast}
+ {edge_fast(96)} {high_fast} {edge_fast(96) + 0.3n} 0
+ {edge_fast(114)} 0 {edge_fast(114) + 0.3n} {high_fast}
+ {edge_fast(120)} {high_fast} {edge_fast(120) + 0.3n} 0)
Vd2_slow d2_src d2_mid pwl(0 0 {edge_slow(64)} 0 {edge_slow(64) + 0.3n} {high_slow}
+ {edge_slow(70)} {high_slow} {edge_slow(70) + 0.3n} 0
+ {edge_slow(120)} 0 {edge_slow(120) + 0.3n} {high_slow}
+ {edge_slow(126)} {high_slow} {edge_slow(126) + 0.3n} 0)
Xbuf_d2 d2_src d2 vdd 0 logic_buffer
Vd3_fast d3_mid 0 pwl(0 0 {edge_fast(44)} 0 {edge_fast(44) + 0.3n} {high_fast}
+ {edge_fast(46)} {high_fast} {edge_fast(46) + 0.3n} 0
+ {edge_fast(68)} 0 {edge_fast(68) + 0.3n} {high_fast}
+ {edge_fast(76)} {high_fast} {edge_fast(76) + 0.3n} 0
+ {edge_fast(92)} 0 {edge_fast(92) + 0.3n} {high_fast}
+ {edge_fast(100)} {high_fast} {edge_fast(100) + 0.3n} 0
+ {edge_fast(114)} 0 {edge_fast(114) + 0.3n} {high_fast}
+ {edge_fast(120)} {high_fast} {edge_fast(120) + 0.3n} 0)
Vd3_slow d3_src d3_mid pwl(0 0 {edge_slow(62)} 0 {edge_slow(62) + 0.3n} {high_slow}
+ {edge_slow(70)} {high_slow} {edge_slow(70) + 0.3n} 0
+ {edge_slow(120)} 0 {edge_slow(120) + 0.3n} {high_slow}
+ {edge_slow(126)} {high_slow} {edge_slow(126) + 0.3n} 0)
Xbuf_d3 d3_src d3 vdd 0 logic_buffer
Vd4_fast d4_mid 0 pwl(0 0 {edge_fast(42)} 0 {edge_fast(42) + 0.3n} {high_fast}
+ {edge_fast(44)} {high_fast} {edge_fast(44) + 0.3n} 0
+ {edge_fast(66)} 0 {edge_fast(66) + 0.3n} {high_fast}
+ {edge_fast(76)} {high_fast} {edge_fast(76) + 0.3n} 0
+ {edge_fast(90)} 0 {edge_fast(90) + 0.3n} {high_fast}
+ {edge_fast(100)} {high_fast} {edge_fast(100) + 0.3n} 0
+ {edge_fast(114)} 0 {edge_fast(114) + 0.3n} {high_fast}
+ {edge_fast(120)} {high_fast} {edge_fast(120) + 0.3n} 0)
Vd4_slow d4_src d4_mid pwl(0 0 {edge_slow(60)} 0 {edge_slow(60) + 0.3n} {high_slow}
+ {edge_slow(70)} {high_slow} {edge_slow(70) + 0.3n} 0
+ {edge_slow(120)} 0 {edge_slow(120) + 0.3n} {high_slow}
+ {edge_slow(126)} {high_slow} {edge_slow(126) + 0.3n} 0)
Xbuf_d4 d4_src d4 vdd 0 logic_buffer
Vd5_fast d5_mid 0 pwl(0 0 {edge_fast(40)} 0 {edge_fast(40) + 0.3n} {high_fast}
+ {edge_fast(42)} {high_fast} {edge_fast(42) + 0.3n} 0
+ {edge_fast(64)} 0 {edge_fast(64) + 0.3n} {high_fast}
+ {edge_fast(76)} {high_fast} {edge_fast(76) + 0.3n} 0
+ {edge_fast(88)} 0 {edge_fast(88) + 0.3n} {high_fast}
+ {edge_fast(100)} {high_fast} {edge_fast(100) + 0.3n} 0
+ {edge_fast(114)} 0 {edge_fast(114) + 0.3n} {high_fast}
+ {edge_fast(120)} {high_fast} {edge_fast(120) + 0.3n} 0)
Vd5_slow d5_src d5_mid pwl(0 0 {edge_slow(58)} 0 {edge_slow(58) + 0.3n} {high_slow}
+ {edge_slow(70)} {high_slow} {edge_slow(70) + 0.3n} 0
+ {edge_slow(120)} 0 {edge_slow(120) + 0.3n} {high_slow}
+ {edge_slow(126)} {high_slow} {edge_slow(126) + 0.3n} 0)
Xbuf_d5 d5_src d5 vdd 0 logic_buffer
Vd6_fast d6_mid 0 pwl(0 0 {edge_fast(38)} 0 {edge_fast(38) + 0.3n} {high_fast}
+ {edge_fast(52)} {high_fast} {edge_fast(52) + 0.3n} 0
+ {edge_fast(62)} 0 {edge_fast(62) + 0.3n} {high_fast}
+ {edge_fast(76)} {high_fast} {edge_fast(76) + 0.3n} 0
+ {edge_fast(86)} 0 {edge_fast(86) + 0.3n} {high_fast}
+ {edge_fast(100)} {high_fast} {edge_fast(100) + 0.3n} 0
+ {edge_fast(114)} 0 {edge_fast(114) + 0.3n} {high_fast}
+ {edge_fast(120)} {high_fast} {edge_fast(120) + 0.3n} 0)
Vd6_slow d6_src d6_mid pwl(0 0 {edge_slow(56)} 0 {edge_slow(56) + 0.3n} {high_slow}
+ {edge_slow(70)} {high_slow} {edge_slow(70) + 0.3n} 0
+ {edge_slow(120)} 0 {edge_slow(120) + 0.3n} {high_slow}
+ {edge_slow(126)} {high_slow} {edge_slow(126) + 0.3n} 0)
Xbuf_d6 d6_src d6 vdd 0 logic_buffer
Vd7_fast d7_mid 0 pwl(0 0 {edge_fast(36)} 0 {edge_fast(36) + 0.3n} {high_fast}
+ {edge_fast(38)} {high_fast} {edge_fast(38) + 0.3n} 0
+ {edge_fast(60)} 0 {edge_fast(60) + 0.3n} {high_fast}
+ {edge_fast(76)} {high_fast} {edge_fast(76) + 0.3n} 0
+ {edge_fast(84)} 0 {edge_fast(84) + 0.3n} {high_fast}
+ {edge_fast(100)} {high_fast} {edge_fast(100) + 0.3n} 0
+ {edge_fast(114)} 0 {edge_fast(114) + 0.3n} {high_fast}
+ {edge_fast(120)} {high_fast} {edge_fast(120) + 0.3n} 0)
Vd7_slow d7_src d7_mid pwl(0 0 {edge_slow(54)} 0 {edge_slow(54) + 0.3n} {high_slow}
+ {edge_slow(70)} {high_slow} {edge_slow(70) + 0.3n} 0
+ {edge_slow(120)} 0 {edge_slow(120) + 0.3n} {high_slow}
+ {edge_slow(126)} {high_slow} {edge_slow(126) + 0.3n} 0)
Xbuf_d7 d7_src d7 vdd 0 logic_buffer
Vd8_fast d8_mid 0 pwl(0 0 {edge_fast(34)} 0 {edge_fast(34) + 0.3n} {high_fast}
+ {edge_fast(36)} {high_fast} {edge_fast(36) + 0.3n} 0
+ {edge_fast(58)} 0 {edge_fast(58) + 0.3n} {high_fast}
+ {edge_fast(76)} {high_fast} {edge_fast(76) + 0.3n} 0
+ {edge_fast(82)} 0 {edge_fast(82) + 0.3n} {high_fast}
+ {edge_fast(100)} {high_fast} {edge_fast(100) + 0.3n} 0
+ {edge_fast(114)} 0 {edge_fast(114) + 0.3n} {high_fast}
+ {edge_fast(120)} {high_fast} {edge_fast(120) + 0.3n} 0)
Vd8_slow d8_src d8_mid pwl(0 0 {edge_slow(52)} 0 {edge_slow(52) + 0.3n} {high_slow}
+ {edge_slow(70)} {high_slow} {edge_slow(70) + 0.3n} 0
+ {edge_slow(120)} 0 {edge_slow(120) + 0.3n} {high_slow}
+ {edge_slow(126)} {high_slow} {edge_slow(126) + 0.3n} 0)
Xbuf_d8 d8_src d8 vdd 0 logic_buffer
Vd9_fast d9_mid 0 pwl(0 0 {edge_fast(32)} 0 {edge_fast(32) + 0.3n} {high_fast}
+ {edge_fast(34)} {high_fast} {edge_fast(34) + 0.3n} 0
+ {edge_fast(56)} 0 {edge_fast(56) + 0.3n} {high_fast}
+ {edge_fast(58)} {high_fast} {edge_fast(58) + 0.3n} 0
+ {edge_fast(80)} 0 {edge_fast(80) + 0.3n} {high_fast}
+ {edge_fast(100)} {high_fast} {edge_fast(100) + 0.3n} 0
+ {edge_fast(104)} 0 {edge_fast(104) + 0.3n} {high_fast}
+ {edge_fast(120)} {high_fast} {edge_fast(120) + 0.3n} 0)
Vd9_slow d9_src d9_mid pwl(0 0 {edge_slow(50)} 0 {edge_slow(50) + 0.3n} {high_slow}
+ {edge_slow(52)} {high_slow} {edge_slow(52) + 0.3n} 0
+ {edge_slow(110)} 0 {edge_slow(110) + 0.3n} {high_slow}
+ {edge_slow(126)} {high_slow} {edge_slow(126) + 0.3n} 0)
Xbuf_d9 d9_src d9 vdd 0 logic_buffer

* input through the converter's 1 kohm
Vin_fast vin_mid 0 pwl(0 {64.3*lsb*fastrun}
+ {edge_fast(31) + 30n} {64.3*lsb*fastrun} {edge_fast(31) + 40n} {508.7*lsb*fastrun}
+ {edge_fast(55) + 30n} {508.7*lsb*fastrun} {edge_fast(55) + 40n} {1019.7*lsb*fastrun}
+ {edge_fast(79) + 30n} {1019.7*lsb*fastrun} {edge_fast(79) + 40n} {511.6*lsb*fastrun})
Vin_slow vin_src vin_mid pwl(0 {508.7*lsb*(1 - fastrun)}
+ {edge_slow(49) + 30n} {508.7*lsb*(1 - fastrun)} {edge_slow(49) + 40n} {511.6*lsb*(1 - fastrun)})
Rin vin_src vin 1k

* held trim and balance codes
Vt9_0 t9_0 0 0
Vt9_1 t9_1 0 {vdd}
Vt9_2 t9_2 0 {vdd}
Vt9_3 t9_3 0 {vdd}
Vt9_4 t9_4 0 {vdd}
Vt9_5 t9_5 0 0
Vt9_6 t9_6 0 0
Vt9_7 t9_7 0 {vdd}
Vt8_0 t8_0 0 {vdd}
Vt8_1 t8_1 0 {vdd}
Vt8_2 t8_2 0 {vdd}
Vt8_3 t8_3 0 0
Vt8_4 t8_4 0 0
Vt8_5 t8_5 0 0
Vt8_6 t8_6 0 {vdd}
Vt7_0 t7_0 0 {vdd}
Vt7_1 t7_1 0 0
Vt7_2 t7_2 0 0
Vt7_3 t7_3 0 0
Vt7_4 t7_4 0 {vdd}
Vt6_0 t6_0 0 0
Vt6_1 t6_1 0 0
Vt6_2 t6_2 0 0
Vt6_3 t6_3 0 {vdd}
Vbal0 bal0 0 0
Vbal1 bal1 0 {vdd}
Vbal2 bal2 0 0
Vbal3 bal3 0 0
Vbal4 bal4 0 0
Vbal5 bal5 0 0
Vbal6 bal6 0 {vdd}

* DAC chain with its loads, in filadder's order
Xsh vin vcm dacp dacn xp xn sample vdd 0 sample_hold
Xcmp xn xp clk_buf strobe_en cmp ib_cmp vdd 0 comparator
Xbias ibias slow rst_buf vbus vcm ib_cmp ib_ref ib_out vdd 0 bias
Xref vref bottom s rst_buf ib_ref vdd 0 refbuf
Xout busp busn dacp dacn vbus bal0 bal1 bal2 bal3 bal4 bal5 bal6 slow balance_en ib_out vdd 0
+ dac_output
Xdrv vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t9_0 t9_1 t9_2 t9_3 t9_4 t9_5 t9_6 t9_7 t8_0 t8_1 t8_2
+ t8_3 t8_4 t8_5 t8_6 t7_0 t7_1 t7_2 t7_3 t7_4 t6_0 t6_1 t6_2 t6_3 gp0 gn0 gp1 gn1 gp2 gn2 gp3
+ gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 tp9_0 tn9_0 tp9_1 tn9_1 tp9_2 tn9_2 tp9_3
+ tn9_3 tp9_4 tn9_4 tp9_5 tn9_5 tp9_6 tn9_6 tp9_7 tn9_7 tp8_0 tn8_0 tp8_1 tn8_1 tp8_2 tn8_2
+ tp8_3 tn8_3 tp8_4 tn8_4 tp8_5 tn8_5 tp8_6 tn8_6 tp7_0 tn7_0 tp7_1 tn7_1 tp7_2 tn7_2 tp7_3
+ tn7_3 tp7_4 tn7_4 tp6_0 tn6_0 tp6_1 tn6_1 tp6_2 tn6_2 tp6_3 tn6_3 dac_driver
Xladder bottom busp busn vdd gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8
+ gn8 gp9 gn9 tp9_0 tn9_0 tp9_1 tn9_1 tp9_2 tn9_2 tp9_3 tn9_3 tp9_4 tn9_4 tp9_5 tn9_5 tp9_6
+ tn9_6 tp9_7 tn9_7 tp8_0 tn8_0 tp8_1 tn8_1 tp8_2 tn8_2 tp8_3 tn8_3 tp8_4 tn8_4 tp8_5 tn8_5
+ tp8_6 tn8_6 tp7_0 tn7_0 tp7_1 tn7_1 tp7_2 tn7_2 tp7_3 tn7_3 tp7_4 tn7_4 tp6_0 tn6_0 tp6_1
+ tn6_1 tp6_2 tn6_2 tp6_3 tn6_3 0 m2m_ladder

* the default sparse solver: from this operating point KLU failed the first time step at
* the fast corner, and at tt it took twelve times the iterations a step with the blocks
* in another order
.options method=gear
.save v(busp) v(busn) v(xp) v(xn) v(clk_buf) v(s)

.control
set num_threads=1
let worst = vector(2)
let worst_search = 0
let msb_error = vector(2)
let mode = 0
while mode < 2
  if mode = 0
    let tclk = 1/6e+06
    let cycles = 12
    let first = 28
    let frames = 4
    let searches = 3
    let msb_frame = 3
    tran 0.2n 1.04176667e-05 0 1n
  end
  if mode = 1
    alterparam fastrun = 0
    reset
    let tclk = 1/1.5e+06
    let cycles = 30
    let first = 10
    let frames = 2
    let searches = 1
    let msb_frame = 1
    tran 0.2n 4.36676667e-05 0 2n
  end

  * the operating point with reset held must have settled the reference
  let s_start = -1
  meas tran s_start find v(s) at=1n
  if s_start < 0 | abs(s_start/vr6 - 1) > 0.01
    echo "dac_balance: s at the start of mode $&mode is $&s_start V, not within 1 % of vref/6"
    quit 1
  end

  * each strobe is the falling edge of the buffered clock in cycles 0 to 9
  let f = 0
  while f < frames
    let strobes = vector(10)
    let frame_worst = 0
    let frame_strobe = -1
    let k = 0
    while k < 10
      let h = first + 2*cycles*f + 2*(cycles - 10 + k) + 1
      let tnominal = tclk/2 + h*tclk/2
      let tfrom = tnominal - 2e-9
      let tstrobe = -1
      meas tran tstrobe when v(clk_buf)=$&threshold fall=1 td=$&tfrom
      if tstrobe < tnominal | tstrobe > tnominal + 2e-9
        echo "dac_balance: no strobe edge near $&tnominal s in mode $&mode"
        quit 1
      end
      * control vectors named after a node would hide its waveform
      let bus_plus = -1
      let bus_minus = -1
      let sum_plus = -1
      let sum_minus = -1
      meas tran bus_plus find v(busp) at=$&tstrobe
      meas tran bus_minus find v(busn) at=$&tstrobe
      meas tran sum_plus find v(xp) at=$&tstrobe
      meas tran sum_minus find v(xn) at=$&tstrobe
      if bus_plus < 0 | bus_minus < 0 | sum_plus < 0 | sum_minus < 0
        echo "dac_balance: no bus or summing node value at $&tstrobe s in mode $&mode"
        quit 1
      end
      let imbalance = 1e6*abs(bus_plus - bus_minus)
      let strobes[k] = sum_plus - sum_minus
      if imbalance > frame_worst
        let frame_worst = imbalance
        let frame_strobe = k
      end
      let k = k + 1
    end
    echo "frame $&f of mode $&mode: largest bus imbalance $&frame_worst uV at strobe $&frame_strobe"
    if frame_worst > worst[mode]
      let worst[mode] = frame_worst
    end
    if f < searches & frame_worst > worst_search
      let worst_search = frame_worst
    end

    * the half-scale step against its value four cycles later, over the bit-0 step from the
    * settled code 1023 to code 0
    if f = msb_frame
      let bit0 = (strobes[7] - strobes[9])/1023
      if abs(bit0) < 1e-6
        echo "dac_balance: no bit-0 step in the MSB frame of mode $&mode"
        quit 1
      end
      let msb_error[mode] = (strobes[0] - strobes[4])/bit0
      let bit0_uv = 1e6*bit0
      echo "bit-0 step at xp - xn in mode $&mode: $&bit0_uv uV"
    end
    let f = f + 1
  end
  let mode = mode + 1
end

let fast_uv = worst[0]
let slow_uv = worst[1]
let max_uv = vecmax(worst)
let msb_fast = msb_error[0]
let msb_slow = msb_error[1]
let msb = msb_fast
if abs(msb_slow) > abs(msb_fast)
  let msb = msb_slow
end
echo "bus_imbalance_fast_uv = $&fast_uv"
echo "bus_imbalance_slow_uv = $&slow_uv"
echo "bus_imbalance_search_uv = $&worst_search"
echo "bus_imbalance_max_uv = $&max_uv"
echo "msb_settle_error_fast_lsb = $&msb_fast"
echo "msb_settle_error_slow_lsb = $&msb_slow"
echo "msb_settle_error_lsb = $&msb"
.endc
.end
