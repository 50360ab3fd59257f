comparator input offset against common mode, fast mode

* bias and strobe
Vdd vdd 0 {vdd}
Ibias ib 0 10u
Ven strobe_en 0 {vdd}
Vclk clk 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)

* summing nodes
* The inputs are fed through 1 Mohm onto 2 pf, so they hold their operating point and float like the
* summing nodes while the latch kicks back.
Vcm cm 0 dc 0.6
Vdiff diff 0 dc 0
Ep xp_src cm diff 0 0.5
En xn_src cm diff 0 -0.5
Rp xp_src xp 1meg
Rn xn_src xn 1meg
Cp xp 0 2p
Cn xn 0 2p

X1 xn xp clk strobe_en out ib vdd 0 comparator
Cload out 0 10f

.control
set num_threads=1
op
set operating_plot = $curplot
let vdd_node = v(vdd)
set vdd_text = "$&vdd_node"
setplot const
destroy $operating_plot
let vdd_value = $vdd_text
let vcm = 0.82*vdd_value
let steps = 4
let span = 0.29
let lsb = 1.2/1024
let offsets = vector(steps)

* Every decision starts from a fresh operating point with the latch in reset, sees one falling clock
* edge, and is read half a 6 MHz clock after it. The first common mode is bisected over +/-40 mV in
* 12 decisions, each later one over the previous offset +/-2.5 mV in 8, so every bracket ends
* 19.5 uV wide. A bracket that never moves off one end is searched again over +/-40 mV.
let k = 0
let full_search = 1
while k < steps
  let cm_value = vcm - span + span*k/(steps - 1)
  alter vcm dc = $&cm_value

  * full window and the sign of the output
  if full_search eq 1
    let low = -0.04
    let high = 0.04
    let trials = 12
    alter vdiff dc = $&high
    tran 0.2n 88.3n
    set decision_plot = $curplot
    let out_last = v(out)[length(v(out)) - 1]
    set out_text = "$&out_last"
    setplot const
    destroy $decision_plot
    let out_high = $out_text gt vdd_value/2
    alter vdiff dc = $&low
    tran 0.2n 88.3n
    set decision_plot = $curplot
    let out_last = v(out)[length(v(out)) - 1]
    set out_text = "$&out_last"
    setplot const
    destroy $decision_plot
    let out_low = $out_text gt vdd_value/2
    if out_high eq out_low
      echo comparator_offset error: no decision change within +/-40 mV at step $&k
      quit 1
    end
  else
    let low = offsets[k - 1]/1e3 - 0.0025
    let high = offsets[k - 1]/1e3 + 0.0025
    let trials = 8
  end
  let window_low = low
  let window_high = high

  * bisection
  let trial = 0
  while trial < trials
    let middle = (low + high)/2
    alter vdiff dc = $&middle
    tran 0.2n 88.3n
    set decision_plot = $curplot
    let out_last = v(out)[length(v(out)) - 1]
    set out_text = "$&out_last"
    setplot const
    destroy $decision_plot
    let out_middle = $out_text gt vdd_value/2
    if out_middle eq out_high
      let high = middle
    else
      let low = middle
    end
    let trial = trial + 1
  end

  * repeat this common mode over the full window if the bracket stayed at an end
  if full_search eq 0
    if (low eq window_low) or (high eq window_high)
      echo step $&k left the +/-2.5 mV window and is searched over +/-40 mV
      let full_search = 1
      continue
    end
  end
  let offsets[k] = 1e3*(low + high)/2
  let offset_mv = offsets[k]
  echo common_mode_v_step$&k = $&cm_value
  echo offset_mv_step$&k = $&offset_mv
  let full_search = 0
  let k = k + 1
end

let offset_change_lsb = (vecmax(offsets) - vecmin(offsets))/(1e3*lsb)
echo offset_change_lsb = $&offset_change_lsb
.endc
.end
