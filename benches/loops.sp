loop gain of every feedback loop

.param code=512 slow=0 balcode=64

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

* reference loop, broken between amplifier and sink
Xdiv vref vr6 0 refbuf_div
Xamp vr6 s g_amp ib_ref vddr 0 refbuf_amp
Vpr g_amp g_sink dc 0 ac 0
Ipr 0 g_amp dc 0 ac 0
Xsink g_sink bottom s 0 refbuf_sink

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
Xampn busn vbus gaten_amp pb vddo 0 bus_amp
Vprn gaten_amp gaten_cas dc 0 ac 0
Iprn 0 gaten_amp dc 0 ac 0
Xcasn busn gaten_cas dacp nb vddo 0 bus_cascode
Xbalance busp busn corr_amp bal0 bal1 bal2 bal3 bal4 bal5 bal6 pb vddo 0 balance_amp
Vprb corr_amp corr_in dc 0 ac 0
Iprb 0 corr_amp dc 0 ac 0
Xampp busp corr_in gatep_amp pb vddo 0 bus_amp
Vprp gatep_amp gatep_cas dc 0 ac 0
Iprp 0 gatep_amp dc 0 ac 0
Xcasp busp gatep_cas dacn nb vddo 0 bus_cascode

* summing-node load
Cdp dacp 0 1p
Cdn dacn 0 1p

* closed reference buffer and output stage, the refbuf instance is the one that gains rst_n
Vddc vddc 0 {vdd}
Xrefc vref bottomc sc vddc ib_refc vddc 0 refbuf
Xbiasc ibiasc slow rst_n vbusc vcmc ib_cmpc ib_refc ib_outc vddb 0 bias
XMcmpc ib_cmpc ib_cmpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two wide units stand in for the ladder at mid code
XMladderpc buspc vddc bottomc 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMladdernc busnc vddc bottomc 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xoutc buspc busnc dacpc dacnc vbusc bal0 bal1 bal2 bal3 bal4 bal5 bal6 slow ib_outc vddc 0 dac_output
Cdpc dacpc 0 1p
Cdnc dacnc 0 1p

.control
set num_threads=1

* operating point, supply current and headroom in both modes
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
foreach code 0 1 512 1022 1023
alterparam code=$code
reset
op
let imbalance = 1e6*(v(busp)-v(busn))
echo imbalance_{$mode}_code{$code}_uv = $&imbalance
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
let vds = vddo - v(gaten_amp)
if vds < $pushn
  set pushn = "$&vds"
end
let vds = vddo - v(gatep_amp)
if vds < $pushp
  set pushp = "$&vds"
end
let vds = v(gaten_amp)
if vds < $pulln
  set pulln = "$&vds"
end
let vds = v(gatep_amp)
if vds < $pullp
  set pullp = "$&vds"
end
let vds = v(corr_amp)
if vds < $pullp
  set pullp = "$&vds"
end
if $code = 512
  let idd = -1e6*i(vddb)
  echo bias_idd_{$mode}_ua = $&idd
  let idd = -1e6*i(vddo) - 1e6*v(s)/2500
  echo dac_output_idd_{$mode}_ua = $&idd
  let idd = -1e6*i(vddc)
  echo closed_refbuf_and_output_idd_{$mode}_ua = $&idd
  let imbalance = 1e6*(v(buspc)-v(busnc))
  echo closed_imbalance_{$mode}_uv = $&imbalance
  let offset = 1e3*(v(s)-v(vr6))
  echo refbuf_offset_{$mode}_mv = $&offset
  let ratio = (vddo-v(dacp))/@m.xcasn.xmcas.msky130_fd_pr__nfet_01v8_lvt[id]/(v(s)/@m.xsink.xms.msky130_fd_pr__nfet_01v8[id])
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
end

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
set other = 1000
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

if $other > -1000
  echo other_pm_min_deg = $other
else
  echo other_pm_min_deg: FAIL as a bus or balance loop has no single unity-gain crossing
end
.endc
.end
