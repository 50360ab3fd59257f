supply: average supply current over whole frames, fast then slow mode
.include cells/filadder.spice
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=50p

* the clock runs at 6 MHz in fast mode and 1.5 MHz after the change to slow mode
.param fclk = 6e6
.param frame = 12
* reset is held for the stated wake-up time, while the filters are precharged
.param trst = 17u
.param vin0 = {0.5*vref}
.param tframe = {frame/fclk}
.param tslow = {tdelay + (floor((thold0 + 3*tframe - tdelay)/tclk) + 0.5)*tclk + 10n}
.include benches/converter.spi

* the logic gates, held in d_cosim, draw nothing in the transient, so their share is added
* below from the flow's report_power at 6 MHz: 15.8 uA at its fast corner, the larger of its
* two, and a quarter of that, 3.95 uA, at 1.5 MHz

Vin vin_src 0 {vin0}
Vclk_fast clk_fast 0 pulse(0 {vdd} {tdelay} 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
Vclk_slow clk_slow 0 pulse(0 {vdd} {tslow + 2*tclk} 0.3n 0.3n {2*tclk - 0.3n} {4*tclk})
Bclk clk_src 0 v = time < {tslow} ? v(clk_fast) : v(clk_slow)
Vspeed speed_src 0 pwl(0 {vdd} {tslow} {vdd} {tslow + 1n} 0)

.options method=gear klu
.tran 0.5n {tslow + 4*tclk*(3 + 30) + 0.5u} 0 1n
.save v(vdd) i(Vsupply) v(xdut.sample) v(speed)

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1u
let threshold = supply/2
let tstart = -1
let tstop = -1
meas tran tstart when v(xdut.sample)=$&threshold rise=2
meas tran tstop when v(xdut.sample)=$&threshold rise=4
if tstart < 0 | tstop < 0
  echo "supply: no whole fast frames"
  quit 1
end
meas tran ifast avg i(Vsupply) from=$&tstart to=$&tstop
let tchange = -1
meas tran tchange when v(speed)=$&threshold fall=1
let tstart = -1
let tstop = -1
meas tran tstart when v(xdut.sample)=$&threshold rise=1 td=$&tchange
meas tran tstop when v(xdut.sample)=$&threshold rise=2 td=$&tchange
if tchange < 0 | tstart < 0 | tstop < 0
  echo "supply: no whole slow frame"
  quit 1
end
meas tran islow avg i(Vsupply) from=$&tstart to=$&tstop
let analog_fast_ua = -ifast*1e6
let analog_slow_ua = -islow*1e6
let idd_fast_ua = analog_fast_ua + 15.8
let idd_slow_ua = analog_slow_ua + 3.95
echo "analog_fast_ua = $&analog_fast_ua"
echo "analog_slow_ua = $&analog_slow_ua"
echo "idd_fast_ua = $&idd_fast_ua"
echo "idd_slow_ua = $&idd_slow_ua"
.endc
.end
