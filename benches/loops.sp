loop gain of every feedback loop

.param code=512 slow=0

* supplies and bench inputs
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddr vddr 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 100
Ibias vddb ibias 10u
Vslow slow_src 0 {slow*vdd}
Rslow slow_src slow 100

* comparator bias termination
XMcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

Xbias ibias slow vg vbus vcm ib_cmp ib_ref ib_out vddb 0 bias

* reference loop, broken between amplifier and sink
Xdiv vref vr6 0 refbuf_div
Xamp vr6 s g_amp ib_ref vddr 0 refbuf_amp
Vpr g_amp g_sink dc 0 ac 0
Ipr 0 g_amp dc 0 ac 0
Xsink g_sink bottom s 0 refbuf_sink

* ladder at the code, steering gates through 100 ohm
* trim at mid code, the top branch of each trim follows its bit and the others its complement
Xladder bottom busp busn vg gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9
+ gn9 gp9 gn9 gp9 gn9 gp9 gn9 gp9 gn9 gp9 gn9 gp9 gp9 gn9 gn8 gp8 gn8 gp8 gn8 gp8 gn8 gp8 gn8 gp8 gp8 gn8
+ gn7 gp7 gn7 gp7 gn7 gp7 gn7 gp7 gp7 gn7 gn6 gp6 gn6 gp6 gn6 gp6 gp6 gn6 0 m2m_ladder
Vgp0 gp0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
Rgp0 gp0_src gp0 100
Vgn0 gn0_src 0 {vdd*(1-(floor(code/1)-2*floor(code/2)))}
Rgn0 gn0_src gn0 100
Vgp1 gp1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Rgp1 gp1_src gp1 100
Vgn1 gn1_src 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
Rgn1 gn1_src gn1 100
Vgp2 gp2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Rgp2 gp2_src gp2 100
Vgn2 gn2_src 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
Rgn2 gn2_src gn2 100
Vgp3 gp3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Rgp3 gp3_src gp3 100
Vgn3 gn3_src 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
Rgn3 gn3_src gn3 100
Vgp4 gp4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
Rgp4 gp4_src gp4 100
Vgn4 gn4_src 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
Rgn4 gn4_src gn4 100
Vgp5 gp5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rgp5 gp5_src gp5 100
Vgn5 gn5_src 0 {vdd*(1-(floor(code/32)-2*floor(code/64)))}
Rgn5 gn5_src gn5 100
Vgp6 gp6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
Rgp6 gp6_src gp6 100
Vgn6 gn6_src 0 {vdd*(1-(floor(code/64)-2*floor(code/128)))}
Rgn6 gn6_src gn6 100
Vgp7 gp7_src 0 {vdd*(floor(code/128)-2*floor(code/256))}
Rgp7 gp7_src gp7 100
Vgn7 gn7_src 0 {vdd*(1-(floor(code/128)-2*floor(code/256)))}
Rgn7 gn7_src gn7 100
Vgp8 gp8_src 0 {vdd*(floor(code/256)-2*floor(code/512))}
Rgp8 gp8_src gp8 100
Vgn8 gn8_src 0 {vdd*(1-(floor(code/256)-2*floor(code/512)))}
Rgn8 gn8_src gn8 100
Vgp9 gp9_src 0 {vdd*(floor(code/512)-2*floor(code/1024))}
Rgp9 gp9_src gp9 100
Vgn9 gn9_src 0 {vdd*(1-(floor(code/512)-2*floor(code/1024)))}
Rgn9 gn9_src gn9 100

* bus regulators, each broken between amplifier and cascode gate
Xbusbias ib_out nb vdd 0 bus_bias
Xampp busp vbus gatep_amp nb vdd 0 bus_amp
Vprp gatep_amp gatep_cas dc 0 ac 0
Iprp 0 gatep_amp dc 0 ac 0
Xcasp busp gatep_cas dacn nb vdd 0 bus_cascode
Xampn busn vbus gaten_amp nb vdd 0 bus_amp
Vprn gaten_amp gaten_cas dc 0 ac 0
Iprn 0 gaten_amp dc 0 ac 0
Xcasn busn gaten_cas dacp nb vdd 0 bus_cascode

* summing-node load
Cdp dacp 0 1p
Cdn dacn 0 1p

* composed cells, closed, for supply current and bias outputs
* two wide units stand in for the ladder at mid code, which keeps the ac runs small
Vddc vddc 0 {vdd}
Vddcb vddcb 0 {vdd}
Vddcr vddcr 0 {vdd}
Ibiasc vddcb ibiasc 10u
XMcmpc ib_cmpc ib_cmpc vddc vddc sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbiasc ibiasc slow vgc vbusc vcmc ib_cmpc ib_refc ib_outc vddcb 0 bias
Xrefc vref bottomc sc ib_refc vddcr 0 refbuf
XMladderpc buspc vgc bottomc 0 sky130_fd_pr__nfet_01v8 w=244.4 l=20 nf=4 ad=17.7 as=17.7 pd=140 ps=140
XMladdernc busnc vgc bottomc 0 sky130_fd_pr__nfet_01v8 w=244.4 l=20 nf=4 ad=17.7 as=17.7 pd=140 ps=140
Xoutc buspc busnc dacpc dacnc vbusc ib_outc vddc 0 dac_output
Cdpc dacpc 0 1p
Cdnc dacnc 0 1p

.control
set num_threads=1

* operating point and supply current in both modes
alterparam slow=0
reset
op
let idd = -1e6*i(vddcb)
echo bias_idd_fast_ua = $&idd
let idd = -1e6*i(vddcr)
echo refbuf_idd_fast_ua = $&idd
let current = 1e6*@m.xrefc.xamp.xmb.msky130_fd_pr__pfet_01v8_lvt[id]
echo ib_ref_fast_ua = $&current
let current = 1e6*@m.xmcmpc.msky130_fd_pr__pfet_01v8_lvt[id]
echo ib_cmp_fast_ua = $&current
let current = 1e6*@m.xoutc.xbias.xmterm.msky130_fd_pr__pfet_01v8_lvt[id]
echo ib_out_fast_ua = $&current
let offset = 1e3*(v(s)-v(vr6))
echo refbuf_offset_fast_mv = $&offset
let level = v(vg)
echo vg_v = $&level
let level = v(vbus)
echo vbus_v = $&level
let level = v(vcm)
echo vcm_v = $&level
let level = v(bottom)
echo bottom_v = $&level
let level = v(s)
echo s_v = $&level
let level = v(g_sink)
echo ms_gate_v = $&level
let level = v(sc)
echo closed_s_v = $&level
destroy all
alterparam slow=1
reset
op
let idd = -1e6*i(vddcb)
echo bias_idd_slow_ua = $&idd
let idd = -1e6*i(vddcr)
echo refbuf_idd_slow_ua = $&idd
let current = 1e6*@m.xrefc.xamp.xmb.msky130_fd_pr__pfet_01v8_lvt[id]
echo ib_ref_slow_ua = $&current
let current = 1e6*@m.xmcmpc.msky130_fd_pr__pfet_01v8_lvt[id]
echo ib_cmp_slow_ua = $&current
let current = 1e6*@m.xoutc.xbias.xmterm.msky130_fd_pr__pfet_01v8_lvt[id]
echo ib_out_slow_ua = $&current
let offset = 1e3*(v(s)-v(vr6))
echo refbuf_offset_slow_mv = $&offset
destroy all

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

* bus regulators at five codes
alterparam slow=0
set other = 1000
foreach code 0 1 512 1022 1023
alterparam code=$code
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
  echo busp_pm_code{$code}_deg = $&margin
  echo busp_pm_code{$code}_ugf_hz = $&unity
  if margin < $other
    set other = "$&margin"
  end
else
  echo busp_pm_code{$code}: FAIL as the loop gain crosses 0 dB $&crossings times
  set other = -1000
end
destroy all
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
  echo busn_pm_code{$code}_deg = $&margin
  echo busn_pm_code{$code}_ugf_hz = $&unity
  if margin < $other
    set other = "$&margin"
  end
else
  echo busn_pm_code{$code}: FAIL as the loop gain crosses 0 dB $&crossings times
  set other = -1000
end
destroy all
end

if $other > -1000
  echo other_pm_min_deg = $other
else
  echo other_pm_min_deg: FAIL as a regulator loop has no single unity-gain crossing
end
.endc
.end
