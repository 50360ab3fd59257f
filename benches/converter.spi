* the converter with its bench around it: supply ramp, reference, bias current, reset,
* and the trim codes that ladder_dnl picks at tt for the ladder without mismatch
* (158, 71, 17 and 8 for bits 9 to 6), and the balance code that loops finds at tt (66). The deck sets fclk and trst, and drives clk_src,
* speed_src and vin_src.
.param tclk = {1/fclk}
.param tdelay = {tclk/2}
.param tfirst = {tdelay + (floor((trst - tdelay)/tclk) + 1)*tclk}
.param thold0 = {tfirst + 3.5*tclk}

Vsupply vdd 0 pwl(0 0 200n {vdd})
Vref_src vref_src 0 {vref}
Rref_src vref_src vref 100
Ibias vdd ibias 10u
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
Rrst rst_src rst_n 1k
Rspeed speed_src speed 1k
Rin vin_src vin 1k

Xdut vdd 0 vin vref ibias clk rst_n speed
+ 0 vdd vdd vdd vdd 0 0 vdd vdd vdd vdd 0 0 0 vdd vdd 0 0 0 vdd 0 0 0 vdd
+ 0 vdd 0 0 0 0 vdd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done filadder
