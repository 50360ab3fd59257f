* the logic model sar_logic_model (d_cosim) is defined by the deck that includes this file,
* because it names the built library by the project's path
.subckt filadder vdd vss vin vref ibias clk rst_n speed t9_0 t9_1 t9_2 t9_3 t9_4 t9_5 t9_6
+ t9_7 t8_0 t8_1 t8_2 t8_3 t8_4 t8_5 t8_6 t7_0 t7_1 t7_2 t7_3 t7_4 t6_0 t6_1 t6_2 t6_3
+ bal0 bal1 bal2 bal3 bal4 bal5 bal6 code0 code1 code2 code3 code4 code5 code6 code7 code8
+ code9 done

* logic
Aclock_in [clk rst_n speed cmp] [lclk lrst_n lspeed lcmp] logic_in
Alogic [lcmp lspeed lrst_n lclk]
+ [lbalance_en ldone lcode9 lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0
+ lslow lstrobe_en lsample ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] null sar_logic_model
Alogic_out [ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 ld9 lsample lstrobe_en lslow lbalance_en]
+ [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 sample_l strobe_en_l slow_l balance_en_l] logic_out
Acode_out [lcode0 lcode1 lcode2 lcode3 lcode4 lcode5 lcode6 lcode7 lcode8 lcode9 ldone]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n input_load=1f

* buffers into the analog blocks
Xbuf_sample sample_l sample vdd vss logic_buffer
Xbuf_strobe strobe_en_l strobe_en vdd vss logic_buffer
Xbuf_slow slow_l slow vdd vss logic_buffer
Xbuf_balance balance_en_l balance_en vdd vss logic_buffer
Xbuf_clk clk clk_buf vdd vss logic_buffer
* the filters of vcm, vbus and vref/6 are precharged while the pin holds reset
Xbuf_reset rst_n rst_buf vdd vss logic_buffer

* converter
Xsh vin vcm dacp dacn xp xn sample vdd vss sample_hold
Xcmp xn xp clk_buf strobe_en cmp ib_cmp vdd vss comparator
Xbias ibias slow rst_buf vbus vcm ib_cmp ib_ref ib_out vdd vss bias
Xref vref bottom s rst_buf ib_ref vdd vss refbuf
Xout busp busn dacp dacn vbus bal0 bal1 bal2 bal3 bal4 bal5 bal6 slow balance_en ib_out vdd
+ vss dac_output
Xdrv vdd vss d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t9_0 t9_1 t9_2 t9_3 t9_4 t9_5 t9_6 t9_7 t8_0 t8_1 t8_2
+ t8_3 t8_4 t8_5 t8_6 t7_0 t7_1 t7_2 t7_3 t7_4 t6_0 t6_1 t6_2 t6_3 gp0 gn0 gp1 gn1 gp2 gn2
+ gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 tp9_0 tn9_0 tp9_1 tn9_1 tp9_2
+ tn9_2 tp9_3 tn9_3 tp9_4 tn9_4 tp9_5 tn9_5 tp9_6 tn9_6 tp9_7 tn9_7 tp8_0 tn8_0 tp8_1
+ tn8_1 tp8_2 tn8_2 tp8_3 tn8_3 tp8_4 tn8_4 tp8_5 tn8_5 tp8_6 tn8_6 tp7_0 tn7_0 tp7_1
+ tn7_1 tp7_2 tn7_2 tp7_3 tn7_3 tp7_4 tn7_4 tp6_0 tn6_0 tp6_1 tn6_1 tp6_2 tn6_2 tp6_3
+ tn6_3 dac_driver
* the static gates of the ladder share the drivers' rail
Xladder bottom busp busn vdd gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7
+ gn7 gp8 gn8 gp9 gn9 tp9_0 tn9_0 tp9_1 tn9_1 tp9_2 tn9_2 tp9_3 tn9_3 tp9_4 tn9_4 tp9_5
+ tn9_5 tp9_6 tn9_6 tp9_7 tn9_7 tp8_0 tn8_0 tp8_1 tn8_1 tp8_2 tn8_2 tp8_3 tn8_3 tp8_4
+ tn8_4 tp8_5 tn8_5 tp8_6 tn8_6 tp7_0 tn7_0 tp7_1 tn7_1 tp7_2 tn7_2 tp7_3 tn7_3 tp7_4
+ tn7_4 tp6_0 tn6_0 tp6_1 tn6_1 tp6_2 tn6_2 tp6_3 tn6_3 vss m2m_ladder
.ends
