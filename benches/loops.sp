loop gain of every feedback loop

.param code=512 slow=0 balcode=66

* supplies and bench inputs
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddr vddr 0 {vdd}
Vddo vddo 0 {vdd}
Vref_src vref_src 0 {vref}
Rref_src vref_src vref 100
Ibias vddb ibias 10u
Vslow slow_src 0 {slow*vdd}
Rslow slow_src slow 100
Vrst rst_src 0 {vdd}
Rrst rst_src rst_n 100

* comparator bias termination
XMcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

Xbias ibias slow rst_n vbus vcm ib_cmp ib_ref ib_out vddb 0 bias

* closed reference buffer under the ladder that the bus loops see
Xref vref bottom s rst_n ib_ref vddr 0 refbuf

* ladder at the code, gates straight from sources on the vdd rail
* trim at mid code, the top branch of each trim follows its bit and the others its complement
Xladder bottom busp busn vdd gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8
+ gp9 gn9 gn9 gp9 gn9 gp9 gn9 gp9 gn9 gp9 gn9 gp9 gn9 gp9 gn9 gp9 gp9 gn9 gn8 gp8 gn8 gp8 gn8 gp8
+ gn8 gp8 gn8 gp8 gn8 gp8 gp8 gn8 gn7 gp7 gn7 gp7 gn7 gp7 gn7 gp7 gp7 gn7 gn6 gp6 gn6 gp6 gn6 gp6
+ gp6 gn6 0 m2m_ladder
Vgp0 gp0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vgn0 gn0 0 {vdd*(1-(floor(code/1)-2*floor(code/2)))}
Vgp1 gp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vgn1 gn1 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
Vgp2 gp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vgn2 gn2 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
Vgp3 gp3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vgn3 gn3 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
Vgp4 gp4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vgn4 gn4 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
Vgp5 gp5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vgn5 gn5 0 {vdd*(1-(floor(code/32)-2*floor(code/64)))}
Vgp6 gp6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vgn6 gn6 0 {vdd*(1-(floor(code/64)-2*floor(code/128)))}
Vgp7 gp7 0 {vdd*(floor(code/128)-2*floor(code/256))}
Vgn7 gn7 0 {vdd*(1-(floor(code/128)-2*floor(code/256)))}
Vgp8 gp8 0 {vdd*(floor(code/256)-2*floor(code/512))}
Vgn8 gn8 0 {vdd*(1-(floor(code/256)-2*floor(code/512)))}
Vgp9 gp9 0 {vdd*(floor(code/512)-2*floor(code/1024))}
Vgn9 gn9 0 {vdd*(1-(floor(code/512)-2*floor(code/1024)))}

* balance trim code
Vbal0 bal0 0 {vdd*(floor(balcode/1)-2*floor(balcode/2))}
Vbal1 bal1 0 {vdd*(floor(balcode/2)-2*floor(balcode/4))}
Vbal2 bal2 0 {vdd*(floor(balcode/4)-2*floor(balcode/8))}
Vbal3 bal3 0 {vdd*(floor(balcode/8)-2*floor(balcode/16))}
Vbal4 bal4 0 {vdd*(floor(balcode/16)-2*floor(balcode/32))}
Vbal5 bal5 0 {vdd*(floor(balcode/32)-2*floor(balcode/64))}
Vbal6 bal6 0 {vdd*(floor(balcode/64)-2*floor(balcode/128))}

* bus loops and balance loop, each broken at one gate
Xoutbias ib_out slow pb nb vddo 0 out_bias
Xampn busn vbus gaten_amp vbus vbus pb nb vddo 0 bus_amp
Vprn gaten_amp gaten_cas dc 0 ac 0
Iprn 0 gaten_amp dc 0 ac 0
Xcasn busn gaten_cas dacp nb vddo 0 bus_cascode
Xbalance busp busn corr_amp bal0 bal1 bal2 bal3 bal4 bal5 bal6 pb vddo 0 balance_amp
Vprb corr_amp corr_in dc 0 ac 0
Iprb 0 corr_amp dc 0 ac 0
Xampp busp busn gatep_amp corr_in vbus pb nb vddo 0 bus_amp
Vprp gatep_amp gatep_cas dc 0 ac 0
Iprp 0 gatep_amp dc 0 ac 0
Xcasp busp gatep_cas dacn nb vddo 0 bus_cascode

* summing-node load
Cdp dacp 0 1p
Cdn dacn 0 1p

* reference loop, broken between amplifier and sink, on a second ladder under the closed output stage
Vddq vddq 0 {vdd}
Ibiasq vddq ibiasq 10u
XMcmpq ib_cmpq ib_cmpq vddq vddq sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbiasq ibiasq slow rst_n vbusq vcmq ib_cmpq ib_refq ib_outq vddq 0 bias
Xdiv vref vr6 sq rst_n vddq 0 refbuf_div
Xamp vr6 sq g_amp ib_refq vddq 0 refbuf_amp
Vpr g_amp g_sink dc 0 ac 0
Ipr 0 g_amp dc 0 ac 0
Xsink g_sink bottomq sq 0 refbuf_sink
Xladderq bottomq buspq busnq vdd gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8
+ gp9 gn9 gn9 gp9 gn9 gp9 gn9 gp9 gn9 gp9 gn9 gp9 gn9 gp9 gn9 gp9 gp9 gn9 gn8 gp8 gn8 gp8 gn8 gp8
+ gn8 gp8 gn8 gp8 gn8 gp8 gp8 gn8 gn7 gp7 gn7 gp7 gn7 gp7 gn7 gp7 gp7 gn7 gn6 gp6 gn6 gp6 gn6 gp6
+ gp6 gn6 0 m2m_ladder
Xoutq buspq busnq dacpq dacnq vbusq bal0 bal1 bal2 bal3 bal4 bal5 bal6 slow vddq ib_outq vddq 0 dac_output
Cdpq dacpq 0 1p
Cdnq dacnq 0 1p

.control
set num_threads=1

* balance trim search, fast mode, code 512
* The trim is found at tt and held at every corner, so the code printed by the tt run is the one
* written into held below, and the other corners print theirs only to show the drift.
set held = 66
alterparam slow=0
alterparam code=512
set low = 0
set high = 127
alterparam balcode=0
reset
op
let imbalance = v(busp)-v(busn)
set imbalance_low = "$&imbalance"
destroy all
alterparam balcode=127
reset
op
let imbalance = v(busp)-v(busn)
set imbalance_high = "$&imbalance"
destroy all
let product = $imbalance_low*$imbalance_high
if product < 0
  let span = $high - $low
  while span > 1
    let middle = floor(($low + $high)/2)
    set middle = "$&middle"
    alterparam balcode=$middle
    reset
    op
    let imbalance = v(busp)-v(busn)
    set imbalance_middle = "$&imbalance"
    destroy all
    let product = $imbalance_middle*$imbalance_low
    if product > 0
      set low = $middle
      set imbalance_low = $imbalance_middle
    else
      set high = $middle
      set imbalance_high = $imbalance_middle
    end
    let span = $high - $low
  end
  set found = $low
  if abs($imbalance_high) < abs($imbalance_low)
    set found = $high
  end
  echo balance_trim_found_code = $found
  let residual = 1e6*abs($imbalance_high - $imbalance_low)
  echo balance_trim_step_uv = $&residual
else
  echo balance_trim_found_code: FAIL as the trim range does not span the offset
end
echo balance_trim_held_code = $held
alterparam balcode=$held

* operating point, supply current and headroom in both modes, held trim
set worst = 0
foreach sl 0 1
alterparam slow=$sl
set mode = fast
if $sl = 1
  set mode = slow
end
set tailn = 10
set tailp = 10
set tailb = 10
set pushn = 10
set pushp = 10
set pulln = 10
set pullp = 10
set pushb = 10
set pullb = 10
set cascn = 10
set cascp = 10
foreach code 0 1 512 1022 1023
alterparam code=$code
reset
op
let imbalance = 1e6*(v(busp)-v(busn))
echo imbalance_{$mode}_code{$code}_uv = $&imbalance
if abs(imbalance) > $worst
  set worst = "$&imbalance"
  if imbalance < 0
    let magnitude = -imbalance
    set worst = "$&magnitude"
  end
end
let level = v(dacp)
echo dacp_{$mode}_code{$code}_v = $&level
let level = v(dacn)
echo dacn_{$mode}_code{$code}_v = $&level
let vds = vddo - v(xampn.tail)
if vds < $tailn
  set tailn = "$&vds"
end
let vds = vddo - v(xampp.tail)
if vds < $tailp
  set tailp = "$&vds"
end
let vds = vddo - v(xbalance.tail)
if vds < $tailb
  set tailb = "$&vds"
end
let vds = vddo - v(xampn.pushfoot)
if vds < $pushn
  set pushn = "$&vds"
end
let vds = vddo - v(xampp.pushfoot)
if vds < $pushp
  set pushp = "$&vds"
end
let vds = v(xampn.pullfoot)
if vds < $pulln
  set pulln = "$&vds"
end
let vds = v(xampp.pullfoot)
if vds < $pullp
  set pullp = "$&vds"
end
let vds = v(xampn.pushfoot) - v(gaten_amp)
if vds < $cascn
  set cascn = "$&vds"
end
let vds = v(gaten_amp) - v(xampn.pullfoot)
if vds < $cascn
  set cascn = "$&vds"
end
let vds = v(xampp.pushfoot) - v(gatep_amp)
if vds < $cascp
  set cascp = "$&vds"
end
let vds = v(gatep_amp) - v(xampp.pullfoot)
if vds < $cascp
  set cascp = "$&vds"
end
let vds = v(corr_amp)
if vds < $pullb
  set pullb = "$&vds"
end
let vds = vddo - v(corr_amp)
if vds < $pushb
  set pushb = "$&vds"
end
if $code = 512
  let idd = -1e6*i(vddb)
  echo bias_idd_{$mode}_ua = $&idd
  let idd = -1e6*i(vddo) - 1e6*v(s)/2500
  echo dac_output_idd_{$mode}_ua = $&idd
  let imbalance = 1e6*(v(buspq)-v(busnq))
  echo cell_imbalance_{$mode}_uv = $&imbalance
  if abs(imbalance) > $worst
    set worst = "$&imbalance"
    if imbalance < 0
      let magnitude = -imbalance
      set worst = "$&magnitude"
    end
  end
  let offset = 1e3*(v(s)-v(xref.vr6))
  echo refbuf_offset_{$mode}_mv = $&offset
  let ratio = (vddo-v(dacp))/@m.xcasn.xmcas.msky130_fd_pr__nfet_01v8_lvt[id]/(v(s)/@m.xref.xsink.xms.msky130_fd_pr__nfet_01v8[id])
  echo load_ratio_{$mode} = $&ratio
  let level = v(vbus)
  echo vbus_{$mode}_v = $&level
  let level = v(vcm)
  echo vcm_{$mode}_v = $&level
  let level = v(bottom)
  echo bottom_{$mode}_v = $&level
  let level = v(s)
  echo s_{$mode}_v = $&level
end
destroy all
end
echo busn_amp_tail_vds_{$mode}_v = $tailn
echo busp_amp_tail_vds_{$mode}_v = $tailp
echo balance_amp_tail_vds_{$mode}_v = $tailb
echo busn_amp_push_vds_{$mode}_v = $pushn
echo busp_amp_push_vds_{$mode}_v = $pushp
echo busn_amp_pull_vds_{$mode}_v = $pulln
echo busp_amp_pull_vds_{$mode}_v = $pullp
echo busn_amp_cascode_vds_{$mode}_v = $cascn
echo busp_amp_cascode_vds_{$mode}_v = $cascp
echo balance_amp_push_vds_{$mode}_v = $pushb
echo balance_amp_pull_vds_{$mode}_v = $pullb
end
echo bus_imbalance_uv = $worst

* tian's method, voltage injection through the probe source, then current injection
* into the amplifier side, combined into the return ratio; 0 deg is negative feedback

* reference loop in both modes
alterparam code=512
alterparam slow=0
reset
alter Vpr acmag=1
alter Ipr acmag=0
ac dec 10 10 1g
let vx1 = v(g_amp)
let iv1 = i(Vpr)
set first = $curplot
alter Vpr acmag=0
alter Ipr acmag=1
ac dec 10 10 1g
alter Ipr acmag=0
let gain = -1/(1-1/(2*({$first}.iv1*v(g_amp) - {$first}.vx1*i(Vpr)) + {$first}.vx1 + i(Vpr)))
let magnitude = db(gain)
let phase = 180/pi*cph(gain)
let freq = real(frequency)
let points = length(magnitude)
let crossings = 0
let margin = -1000
let unity = 0
let k = 1
while k < points
  if magnitude[k-1]*magnitude[k] <= 0
    let crossings = crossings + 1
    let a = magnitude[k-1]/(magnitude[k-1]-magnitude[k])
    let unity = freq[k-1]*(freq[k]/freq[k-1])^a
    let margin = 180 + phase[k-1] + a*(phase[k]-phase[k-1])
  end
  let k = k + 1
end
if crossings = 1
  echo refbuf_pm_fast_deg = $&margin
  echo refbuf_pm_fast_ugf_hz = $&unity
else
  echo refbuf_pm_fast: FAIL as the loop gain crosses 0 dB $&crossings times
end
destroy all

alterparam slow=1
reset
alter Vpr acmag=1
alter Ipr acmag=0
ac dec 10 10 1g
let vx1 = v(g_amp)
let iv1 = i(Vpr)
set first = $curplot
alter Vpr acmag=0
alter Ipr acmag=1
ac dec 10 10 1g
alter Ipr acmag=0
let gain = -1/(1-1/(2*({$first}.iv1*v(g_amp) - {$first}.vx1*i(Vpr)) + {$first}.vx1 + i(Vpr)))
let magnitude = db(gain)
let phase = 180/pi*cph(gain)
let freq = real(frequency)
let points = length(magnitude)
let crossings = 0
let margin = -1000
let unity = 0
let k = 1
while k < points
  if magnitude[k-1]*magnitude[k] <= 0
    let crossings = crossings + 1
    let a = magnitude[k-1]/(magnitude[k-1]-magnitude[k])
    let unity = freq[k-1]*(freq[k]/freq[k-1])^a
    let margin = 180 + phase[k-1] + a*(phase[k]-phase[k-1])
  end
  let k = k + 1
end
if crossings = 1
  echo refbuf_pm_slow_deg = $&margin
  echo refbuf_pm_slow_ugf_hz = $&unity
else
  echo refbuf_pm_slow: FAIL as the loop gain crosses 0 dB $&crossings times
end
destroy all

* bus and balance loops, both modes, five codes
* The busp loop also closes through the balance integrator while balance_en is high, as here,
* so its gain at 10 hz is not the regulator's own. The busn loop has the same amplifier cell
* and no such path, so it alone sets bus_gain_min_db.
set other = 1000
set gain_min = 1000
foreach sl 0 1
alterparam slow=$sl
set mode = fast
if $sl = 1
  set mode = slow
end
foreach code 0 1 512 1022 1023
alterparam code=$code
reset
alter Vprn acmag=1
alter Iprn acmag=0
ac dec 10 10 1g
let vx1 = v(gaten_amp)
let iv1 = i(Vprn)
set first = $curplot
alter Vprn acmag=0
alter Iprn acmag=1
ac dec 10 10 1g
alter Iprn acmag=0
let gain = -1/(1-1/(2*({$first}.iv1*v(gaten_amp) - {$first}.vx1*i(Vprn)) + {$first}.vx1 + i(Vprn)))
let magnitude = db(gain)
let phase = 180/pi*cph(gain)
let freq = real(frequency)
let points = length(magnitude)
let crossings = 0
let margin = -1000
let unity = 0
let k = 1
while k < points
  if magnitude[k-1]*magnitude[k] <= 0
    let crossings = crossings + 1
    let a = magnitude[k-1]/(magnitude[k-1]-magnitude[k])
    let unity = freq[k-1]*(freq[k]/freq[k-1])^a
    let margin = 180 + phase[k-1] + a*(phase[k]-phase[k-1])
  end
  let k = k + 1
end
let dc_gain = magnitude[0]
echo busn_gain_{$mode}_code{$code}_db = $&dc_gain
if dc_gain < $gain_min
  set gain_min = "$&dc_gain"
end
if crossings = 1
  echo busn_pm_{$mode}_code{$code}_deg = $&margin
  echo busn_pm_{$mode}_code{$code}_ugf_hz = $&unity
  if margin < $other
    set other = "$&margin"
  end
else
  echo busn_pm_{$mode}_code{$code}: FAIL as the loop gain crosses 0 dB $&crossings times
  set other = -1000
end
destroy all
reset
alter Vprp acmag=1
alter Iprp acmag=0
ac dec 10 10 1g
let vx1 = v(gatep_amp)
let iv1 = i(Vprp)
* idle bus capacitance from the follower response of its cascode at 10 mhz
* busn is left out at code 1023, because the termination unit ties it to the ladder there
if $code = 0
  let transconductance = @m.xcasp.xmcas.msky130_fd_pr__nfet_01v8_lvt[gm]
  let admittance = transconductance*(v(gatep_cas)/v(busp) - 1)
  let freq = real(frequency)
  let k = 0
  while freq[k] < 9.99e6
    let k = k + 1
  end
  let capacitance = imag(admittance[k])/(2*pi*freq[k])
  let tau = 1e9*capacitance/transconductance
  let picofarads = 1e12*capacitance
  echo busp_idle_capacitance_{$mode}_pf = $&picofarads
  echo busp_idle_tau_{$mode}_ns = $&tau
end
set first = $curplot
alter Vprp acmag=0
alter Iprp acmag=1
ac dec 10 10 1g
alter Iprp acmag=0
let gain = -1/(1-1/(2*({$first}.iv1*v(gatep_amp) - {$first}.vx1*i(Vprp)) + {$first}.vx1 + i(Vprp)))
let magnitude = db(gain)
let phase = 180/pi*cph(gain)
let freq = real(frequency)
let points = length(magnitude)
let crossings = 0
let margin = -1000
let unity = 0
let k = 1
while k < points
  if magnitude[k-1]*magnitude[k] <= 0
    let crossings = crossings + 1
    let a = magnitude[k-1]/(magnitude[k-1]-magnitude[k])
    let unity = freq[k-1]*(freq[k]/freq[k-1])^a
    let margin = 180 + phase[k-1] + a*(phase[k]-phase[k-1])
  end
  let k = k + 1
end
let dc_gain = magnitude[0]
echo busp_gain_with_balance_{$mode}_code{$code}_db = $&dc_gain
if crossings = 1
  echo busp_pm_{$mode}_code{$code}_deg = $&margin
  echo busp_pm_{$mode}_code{$code}_ugf_hz = $&unity
  if margin < $other
    set other = "$&margin"
  end
else
  echo busp_pm_{$mode}_code{$code}: FAIL as the loop gain crosses 0 dB $&crossings times
  set other = -1000
end
destroy all
reset
alter Vprb acmag=1
alter Iprb acmag=0
ac dec 10 10 1g
let vx1 = v(corr_amp)
let iv1 = i(Vprb)
set first = $curplot
alter Vprb acmag=0
alter Iprb acmag=1
ac dec 10 10 1g
alter Iprb acmag=0
let gain = -1/(1-1/(2*({$first}.iv1*v(corr_amp) - {$first}.vx1*i(Vprb)) + {$first}.vx1 + i(Vprb)))
let magnitude = db(gain)
let phase = 180/pi*cph(gain)
let freq = real(frequency)
let points = length(magnitude)
let crossings = 0
let margin = -1000
let unity = 0
let k = 1
while k < points
  if magnitude[k-1]*magnitude[k] <= 0
    let crossings = crossings + 1
    let a = magnitude[k-1]/(magnitude[k-1]-magnitude[k])
    let unity = freq[k-1]*(freq[k]/freq[k-1])^a
    let margin = 180 + phase[k-1] + a*(phase[k]-phase[k-1])
  end
  let k = k + 1
end
if crossings = 1
  echo balance_pm_{$mode}_code{$code}_deg = $&margin
  echo balance_pm_{$mode}_code{$code}_ugf_hz = $&unity
  if margin < $other
    set other = "$&margin"
  end
else
  echo balance_pm_{$mode}_code{$code}: FAIL as the loop gain crosses 0 dB $&crossings times
  set other = -1000
end
destroy all
end
end

if $gain_min < 1000
  echo bus_gain_min_db = $gain_min
else
  echo bus_gain_min_db: FAIL as no busn loop gain was read
end

if $other > -1000
  echo other_pm_min_deg = $other
else
  echo other_pm_min_deg: FAIL as a bus or balance loop has no single unity-gain crossing
end
.endc
.end
