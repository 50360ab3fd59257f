adc_slow: three DC inputs in slow mode, from power-up and reset
.include cells/filadder.spice
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=50p

* the logic takes slow mode from the pin before its first frame; reset is held for the
* stated wake-up time, while the filters are precharged
.param fclk = 1.5e6
.param frame = 30
.param trst = 17u
.param lsb = {vref/1024}
.param vin0 = {64.3*lsb} vin1 = {576.3*lsb} vin2 = {960.3*lsb}
.param tframe = {frame/fclk}
.param tdone0 = {tfirst + 2/fclk + tframe}
.include benches/converter.spi

Vclk clk_src 0 pulse(0 {vdd} {tdelay} 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
Vspeed speed_src 0 0

Vin vin_src 0 pwl(0 {vin0}
+ {tdone0 + 50n} {vin0} {tdone0 + 60n} {vin1}
+ {tdone0 + tframe + 50n} {vin1} {tdone0 + tframe + 60n} {vin2})

.options method=gear klu
.tran 0.5n {tdone0 + 2*tframe + 1u} 0 2n
.save v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1u
let threshold = supply/2
let ideal = vector(3)
let ideal[0] = 64
let ideal[1] = 576
let ideal[2] = 960
let worst = 0
let n = 0
while n < 3
  let edge = n + 1
  let tdone = -1
  meas tran tdone when v(done)=$&threshold rise=$&edge
  if tdone < 0
    echo "adc_slow: no done pulse for input $&n"
    quit 1
  end
  let tread = tdone + 100n
  let code = 0
  let bit = 0
  while bit < 10
    meas tran level find v(code$&bit) at=$&tread
    if level > threshold
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  let err = abs(code - ideal[n])
  if err > worst
    let worst = err
  end
  echo "code_$&n = $&code"
  let n = n + 1
end
echo "max_error_lsb = $&worst"
.endc
.end
