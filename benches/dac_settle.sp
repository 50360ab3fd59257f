dac_settle: full-scale DAC steps into the summing nodes, fast mode
.param fclk = 6e6
.param tclk = {1/fclk}
.param thold = {6*tclk}
.param tup = {thold + tclk/2}
.param tdown = {tup + 4*tclk}
.param tend = {tdown + 4*tclk}

* supply, reference, bias current
Vsupply vdd 0 {vdd}
Vref_src vref_src 0 {vref}
Rref_src vref_src vref 100
Ibias vdd ibias 10u

* logic outputs
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
Vsample sample_src 0 pwl(0 {vdd} {thold} {vdd} {thold + 0.3n} 0)
Vslow slow_src 0 0
Vstrobe strobe_src 0 0
Xbuf_clk clk_src clk vdd 0 logic_buffer
Xbuf_sample sample_src sample vdd 0 logic_buffer
Xbuf_slow slow_src slow vdd 0 logic_buffer
* strobe_en stays low, so the comparator loads the summing nodes without kicking them
Xbuf_strobe strobe_src strobe_en vdd 0 logic_buffer
* balance integrator on as in reset, off from the hold
Vbalance balance_src 0 pwl(0 {vdd} {thold} {vdd} {thold + 0.3n} 0)
Xbuf_balance balance_src balance_en vdd 0 logic_buffer

* code 0, then 1023 at the first trial, then 0 again
Vd0 dsrc0 0 pwl(0 0 {tup} 0 {tup + 0.3n} {vdd} {tdown} {vdd} {tdown + 0.3n} 0)
Rd0 dsrc0 d0 100
Vd1 dsrc1 0 pwl(0 0 {tup} 0 {tup + 0.3n} {vdd} {tdown} {vdd} {tdown + 0.3n} 0)
Rd1 dsrc1 d1 100
Vd2 dsrc2 0 pwl(0 0 {tup} 0 {tup + 0.3n} {vdd} {tdown} {vdd} {tdown + 0.3n} 0)
Rd2 dsrc2 d2 100
Vd3 dsrc3 0 pwl(0 0 {tup} 0 {tup + 0.3n} {vdd} {tdown} {vdd} {tdown + 0.3n} 0)
Rd3 dsrc3 d3 100
Vd4 dsrc4 0 pwl(0 0 {tup} 0 {tup + 0.3n} {vdd} {tdown} {vdd} {tdown + 0.3n} 0)
Rd4 dsrc4 d4 100
Vd5 dsrc5 0 pwl(0 0 {tup} 0 {tup + 0.3n} {vdd} {tdown} {vdd} {tdown + 0.3n} 0)
Rd5 dsrc5 d5 100
Vd6 dsrc6 0 pwl(0 0 {tup} 0 {tup + 0.3n} {vdd} {tdown} {vdd} {tdown + 0.3n} 0)
Rd6 dsrc6 d6 100
Vd7 dsrc7 0 pwl(0 0 {tup} 0 {tup + 0.3n} {vdd} {tdown} {vdd} {tdown + 0.3n} 0)
Rd7 dsrc7 d7 100
Vd8 dsrc8 0 pwl(0 0 {tup} 0 {tup + 0.3n} {vdd} {tdown} {vdd} {tdown + 0.3n} 0)
Rd8 dsrc8 d8 100
Vd9 dsrc9 0 pwl(0 0 {tup} 0 {tup + 0.3n} {vdd} {tdown} {vdd} {tdown + 0.3n} 0)
Rd9 dsrc9 d9 100

* trim codes of the ladder without mismatch at tt, balance code found by loops at tt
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
Vrst rst_n 0 {vdd}

* input at mid scale
* the top input, so the hold pulls dacp furthest below busn at code 0
Vin vin_src 0 {0.99*vref}
Rin vin_src vin 1k

Xbias ibias slow rst_n vbus vcm ib_cmp ib_ref ib_out vdd 0 bias
Xref vref bottom s rst_n ib_ref vdd 0 refbuf
Xdrv vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t9_0 t9_1 t9_2 t9_3 t9_4 t9_5 t9_6 t9_7 t8_0 t8_1 t8_2
+ t8_3 t8_4 t8_5 t8_6 t7_0 t7_1 t7_2 t7_3 t7_4 t6_0 t6_1 t6_2 t6_3 gp0 gn0 gp1 gn1 gp2 gn2
+ gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 tp9_0 tn9_0 tp9_1 tn9_1 tp9_2
+ tn9_2 tp9_3 tn9_3 tp9_4 tn9_4 tp9_5 tn9_5 tp9_6 tn9_6 tp9_7 tn9_7 tp8_0 tn8_0 tp8_1
+ tn8_1 tp8_2 tn8_2 tp8_3 tn8_3 tp8_4 tn8_4 tp8_5 tn8_5 tp8_6 tn8_6 tp7_0 tn7_0 tp7_1
+ tn7_1 tp7_2 tn7_2 tp7_3 tn7_3 tp7_4 tn7_4 tp6_0 tn6_0 tp6_1 tn6_1 tp6_2 tn6_2 tp6_3
+ tn6_3 dac_driver
Xladder bottom busp busn vdd gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7
+ gn7 gp8 gn8 gp9 gn9 tp9_0 tn9_0 tp9_1 tn9_1 tp9_2 tn9_2 tp9_3 tn9_3 tp9_4 tn9_4 tp9_5
+ tn9_5 tp9_6 tn9_6 tp9_7 tn9_7 tp8_0 tn8_0 tp8_1 tn8_1 tp8_2 tn8_2 tp8_3 tn8_3 tp8_4
+ tn8_4 tp8_5 tn8_5 tp8_6 tn8_6 tp7_0 tn7_0 tp7_1 tn7_1 tp7_2 tn7_2 tp7_3 tn7_3 tp7_4
+ tn7_4 tp6_0 tn6_0 tp6_1 tn6_1 tp6_2 tn6_2 tp6_3 tn6_3 0 m2m_ladder
Xout busp busn dacp dacn vbus bal0 bal1 bal2 bal3 bal4 bal5 bal6 slow balance_en ib_out vdd 0
+ dac_output
Xsh vin vcm dacp dacn xp xn sample vdd 0 sample_hold
Xcmp xn xp clk strobe_en out ib_cmp vdd 0 comparator

.options method=gear
.tran 0.1n {tend}
.save v(xp) v(xn) v(s) v(busp) v(busn) v(dacp)

.control
set num_threads=1
run
let diff = v(xp) - v(xn)
let tclk = 1/6e6
let thold = 6*tclk
let tup = thold + tclk/2
let tdown = tup + 4*tclk
let tend = tdown + 4*tclk

* final values ahead of each step
let tlow_from = tend - 60n
let tlow_to = tend - 1n
let thigh_from = tdown - 60n
let thigh_to = tdown - 1n
meas tran low_final avg diff from=$&tlow_from to=$&tlow_to
meas tran high_final avg diff from=$&thigh_from to=$&thigh_to
let half_lsb = 0.5*abs(high_final - low_final)/1023

* last time outside half an lsb, after each step
let up_window = (time ge tup) * (time lt (tdown - 60n))
let down_window = (time ge tdown) * (time lt (tend - 60n))
let up_last = vecmax(up_window * (abs(diff - high_final) gt half_lsb) * time)
let down_last = vecmax(down_window * (abs(diff - low_final) gt half_lsb) * time)
let up_ns = (up_last - tup)*1e9
let down_ns = (down_last - tdown)*1e9
let settle_ns = up_ns
if down_ns > up_ns
  let settle_ns = down_ns
end

* reference disturbance
let tbase_from = thold - 100n
let tbase_to = thold - 1n
meas tran s_base avg v(s) from=$&tbase_from to=$&tbase_to
meas tran s_trial find v(s) at=$&tup
let hold_step_mv = 1e3*(s_trial - s_base)

* hold with the top input, busn cascode and balance at the msb strobe
let tstrobe = tup + tclk/2
let hold_window = (time ge thold) * (time lt tup)
let dacp_min = vecmin(v(dacp) + 10*(1 - hold_window))
let hold_dacp_min_v = dacp_min
meas tran busn_base avg v(busn) from=$&tbase_from to=$&tbase_to
let busn_min = vecmin(v(busn) + 10*(1 - hold_window))
let hold_bus_dip_mv = 1e3*(busn_base - busn_min)
meas tran busp_strobe find v(busp) at=$&tstrobe
meas tran busn_strobe find v(busn) at=$&tstrobe
let msb_imbalance_uv = 1e6*(busp_strobe - busn_strobe)

let half_lsb_mv = half_lsb*1e3
echo "half_lsb_mv = $&half_lsb_mv"
echo "up_ns = $&up_ns"
echo "down_ns = $&down_ns"
echo "settle_ns = $&settle_ns"
echo "hold_step_mv = $&hold_step_mv"
echo "hold_dacp_min_v = $&hold_dacp_min_v"
echo "hold_bus_dip_mv = $&hold_bus_dip_mv"
echo "msb_imbalance_uv = $&msb_imbalance_uv"
* waveform for the datasheet plot
wrdata settle.txt diff
.endc
.end
