adc_fast: eight DC inputs in fast mode, from power-up and reset
.include cells/filadder.spice
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=50p

* reset_margin_ns is the time from the reset switches' gate crossing at the hold to the
* first MSB step of the steering gates, in the first converted frame

* three of the eight sit 3.3 LSB from the trial levels of bits 9 and 8 (508.7, 259.3,
* 764.7), on the side where a slow DAC or preamplifier decides wrongly
.param fclk = 6e6
.param frame = 12
* reset is held for the stated wake-up time, while the filters are precharged
.param trst = 17u
.param lsb = {vref/1024}
.param vin0 = {64.3*lsb} vin1 = {192.3*lsb} vin2 = {259.3*lsb} vin3 = {508.7*lsb}
.param vin4 = {576.3*lsb} vin5 = {704.3*lsb} vin6 = {764.7*lsb} vin7 = {960.3*lsb}
.param tframe = {frame/fclk}
.include benches/converter.spi

Vclk clk_src 0 pulse(0 {vdd} {tdelay} 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
Vspeed speed_src 0 {vdd}

Vin vin_src 0 pwl(0 {vin0}
+ {thold0 + 0*tframe + 30n} {vin0} {thold0 + 0*tframe + 40n} {vin1}
+ {thold0 + 1*tframe + 30n} {vin1} {thold0 + 1*tframe + 40n} {vin2}
+ {thold0 + 2*tframe + 30n} {vin2} {thold0 + 2*tframe + 40n} {vin3}
+ {thold0 + 3*tframe + 30n} {vin3} {thold0 + 3*tframe + 40n} {vin4}
+ {thold0 + 4*tframe + 30n} {vin4} {thold0 + 4*tframe + 40n} {vin5}
+ {thold0 + 5*tframe + 30n} {vin5} {thold0 + 5*tframe + 40n} {vin6}
+ {thold0 + 6*tframe + 30n} {vin6} {thold0 + 6*tframe + 40n} {vin7})

.options method=gear klu
.tran 0.2n {thold0 + 8*tframe + 0.3u} 0 1n
.save v(clk) v(xdut.xsh.reset_n) v(xdut.gp9) v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1u
let threshold = supply/2
let ideal = vector(8)
let ideal[0] = 64
let ideal[1] = 192
let ideal[2] = 259
let ideal[3] = 508
let ideal[4] = 576
let ideal[5] = 704
let ideal[6] = 764
let ideal[7] = 960
let worst = 0
let n = 0
while n < 8
  let edge = n + 1
  let tdone = -1
  meas tran tdone when v(done)=$&threshold rise=$&edge
  if tdone < 0
    echo "adc_fast: no done pulse for input $&n"
    quit 1
  end
  if n = 0
    meas tran tedge1 when v(clk)=$&threshold rise=20
    meas tran tedge2 when v(clk)=$&threshold rise=21
    let tsearch = tdone - 12*(tedge2 - tedge1)
    let treset = -1
    let tmsb = -1
    meas tran treset when v(xdut.xsh.reset_n)=$&threshold rise=1 td=$&tsearch
    meas tran tmsb when v(xdut.gp9)=$&threshold rise=1 td=$&tsearch
    if treset < 0 | tmsb < treset
      echo "adc_fast: no reset opening before the first MSB trial"
      quit 1
    end
    let margin = (tmsb - treset)*1e9
    echo "reset_margin_ns = $&margin"
  end
  let tread = tdone + 40n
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
