mode_change: the first conversion after reset, after a change to slow mode and after the change back
.include cells/filadder.spice
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=50p

* a full-scale input is converted first after reset; speed falls after that done and rises
* again after the first slow done; the clock follows the pin two cycles later, as a system
* clock would, and done returns seven fast frames after the change to fast mode
.param fclk = 6e6
.param frame = 12
.param trst = 17u
.param lsb = {vref/1024}
.param vin_slow = {764.7*lsb} vin_fast = {960.3*lsb}
.param tslow = {tdelay + (floor((thold0 + 11*tclk - tdelay)/tclk) + 0.5)*tclk + 10n}
.param tslow_clock = {tslow + 2*tclk}
* two slow frames of 20 us follow the change, the first without done
.param tfast = {tslow_clock + 41u}
.param tfast_clock = {tfast + 2*4*tclk}
.include benches/converter.spi

Vclk_fast clk_fast 0 pulse(0 {vdd} {tdelay} 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
Vclk_slow clk_slow 0 pulse(0 {vdd} {tslow_clock} 0.3n 0.3n {2*tclk - 0.3n} {4*tclk})
Vclk_back clk_back 0 pulse(0 {vdd} {tfast_clock} 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
Bclk clk_src 0 v = time < {tslow_clock} ? v(clk_fast) : (time < {tfast_clock} ? v(clk_slow) : v(clk_back))
Vspeed speed_src 0 pwl(0 {vdd} {tslow} {vdd} {tslow + 1n} 0 {tfast} 0 {tfast + 1n} {vdd})
Vin vin_src 0 pwl(0 {vin_fast} {tslow} {vin_fast} {tslow + 10n} {vin_slow}
+ {tfast - 1u} {vin_slow} {tfast - 1u + 10n} {vin_fast})

.options method=gear klu
.tran 0.5n {tfast_clock + 9*frame*tclk + 1u} 0 2n
.save v(vdd) v(speed) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1u
let threshold = supply/2
let ideal = vector(3)
let ideal[0] = 960
let ideal[1] = 764
let ideal[2] = 960
let worst = 0
let n = 0
while n < 3
  let tfrom = 0
  if n = 1
    let tfrom = -1
    meas tran tfrom when v(speed)=$&threshold fall=1
  end
  if n = 2
    let tfrom = -1
    meas tran tfrom when v(speed)=$&threshold rise=1
  end
  if tfrom < 0
    echo "mode_change: no change of speed before conversion $&n"
    quit 1
  end
  let tdone = -1
  meas tran tdone when v(done)=$&threshold rise=1 td=$&tfrom
  if tdone < 0
    echo "mode_change: no done pulse for conversion $&n"
    quit 1
  end
  if n < 2
    let tnext = -1
    if n = 0
      meas tran tnext when v(speed)=$&threshold fall=1
    else
      meas tran tnext when v(speed)=$&threshold rise=1
    end
    if tnext < 0 | tdone > tnext
      echo "mode_change: conversion $&n ended after the next change of speed"
      quit 1
    end
  end
  let wait_us = (tdone - tfrom)*1e6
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
  if n = 0
    echo "first_after_reset_error_lsb = $&err"
  else
    if err > worst
      let worst = err
    end
  end
  echo "code_$&n = $&code"
  echo "done_after_us_$&n = $&wait_us"
  let n = n + 1
end
echo "max_error_lsb = $&worst"
.endc
.end
