# Comparator

The comparator is a complementary-input preamplifier followed by a StrongARM latch and a NOR SR latch. The NMOS pair (nfet_01v8, W/L 20/1, 60 uA tail in fast mode) carries the decision over the whole input range, vcm - 0.29 V to vcm. The PMOS pair (pfet_01v8, W/L 10/0.5, 20 uA tail) has a standard threshold, so it stays below threshold over that range at every corner and conducts only for common modes well below it. It takes at most 0.34 % of the input transconductance (fast corner, vcm - 0.29 V) and none at the top of the range. The preamplifier loads are diode-connected pfet_01v8_lvt devices (24/1) in parallel with a cross-coupled pair of three quarters of their width, which gives a gain of about 9, and two 50 fF MiM capacitors across the outputs set the noise band. Every bias current is mirrored from the `ib` pin, so the preamplifier scales fourfold with the slow-mode bias. The latch is strobed while `strobe_en` is high and `clk` is low, and the SR latch holds `out` through the reset that follows.

Because the PMOS pair carries no current in the decision range, the load currents, the preamplifier gain and the output common mode stay fixed while the input common mode moves. The input-referred offset is then a fixed sum of the threshold mismatches of the NMOS pair, the loads and the latch, each with a constant weight. The remaining change of gain comes from the tail and the input pair as their drain-source voltages shrink toward the top of the range, and is largest at the slow corner.

| Corner | Preamplifier gain over the range | Output common mode | Tail current |
|---|---|---|---|
| tt | 8.94 to 8.88 | 1.18 V | 60.6 to 61.8 uA |
| slow | 8.35 to 8.21 | 0.82 V | 57.9 to 59.7 uA |
| fast | 9.11 to 9.06 | 1.53 V | 62.7 to 63.7 uA |

These figures come from a scratch operating-point and AC sweep of the comparator over seven common modes from vcm - 0.29 V to vcm, fast mode, nominal devices.

## Results

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| offset_change_lsb, worst of samples 1 to 10 | 0.025 | 0.058 (samples 3 and 9) | 0.025 | comparator_offset, 10 samples at each corner |
| input offset, sigma over the 10 samples | 3.7 mV | 3.7 mV | 4.3 mV | the same runs |
| comparator_noise | 92 uV | 83 uV | 102 uV | comparator_noise at each corner |
| supply current, fast mode | 81.5 to 82.9 uA | 78.6 to 80.4 uA | 84.4 to 85.5 uA | scratch transient, four cycles at 6 MHz |
| supply current, slow mode | 21.4 to 21.8 uA | 20.3 to 20.8 uA | 22.7 to 23.1 uA | scratch transient, four cycles at 1.5 MHz |
| strobe to `out`, 0.6 mV after a 0.3 V opposite step, fast mode | 0.62 ns | 2.0 ns | 0.45 ns | scratch transient, both signs, both ends of the range |
| the same in slow mode (2.5 uA bias) | 0.61 ns | 1.2 ns | 0.45 ns | the same |

The supply currents include the 10 uA (2.5 uA in slow mode) drawn through the `ib` pin. The decision-time runs step the input at a rising clock edge, strobe half a period later and read `out` at the next rising edge, with nominal devices. Every decision was correct, and so was every decision on +/-10 uV after the same step (at most 2.9 ns, slow corner, fast mode). Kickback onto the summing nodes was simulated at tt with nominal devices, 2 pF on each node fed through 1 MOhm, through one strobe and the following reset. The differential disturbance peaks at 0.72 uV and returns to zero after the decision and after the reset, against a 0.56 uV peak before the resizing. The common-mode disturbance peaks at 31 uV against 55 uV. The larger NMOS pair loads the summing nodes a little more. dac_settle at the slow corner gives 566.2 ns with the present input devices against 565.4 ns with the previous ones, so that row's failure lies outside the comparator.

## Offset testbench

benches/comparator_offset.sp finds the decision threshold at four common modes, vcm - 0.29 V, vcm - 0.193 V, vcm - 0.097 V and vcm (vcm = 0.82 vdd), in fast mode. The inputs are fed through 1 MOhm onto 2 pF each, so they float like the summing nodes while the latch kicks back. Each decision starts from a fresh operating point with the latch in reset, sees one falling clock edge, and reads `out` 83 ns (half a 6 MHz clock) after the edge. The first common mode is bisected over +/-40 mV in 12 decisions. Each later one is bisected over the previous offset +/-2.5 mV in 8 decisions, and is searched again over +/-40 mV if its bracket never leaves an end of that window. Every bracket ends 19.5 uV (0.017 LSB) wide. The testbench runs with reltol = 1e-4, because at the default tolerance the threshold of a mismatched sample moves by up to 0.6 mV with the timestep.

| Figure | Definition | Limit |
|---|---|---|
| offset_change_lsb | (largest - smallest offset over the range) / (1.2 V/1024) | at most 0.25, every one of 10 mismatch samples at tt, slow and fast |

A run takes 8 to 18 s (11 s on average) under `signoff sim` with two runs in parallel, and 11.8 s alone (tt, sample 1), against 40.8 s for the previous six-step testbench on the same sample. These runs used a scratch configuration that includes signoff/filadder.toml and adds only this bench.

## Low preamplifier output with standard PMOS devices

The first cut used pfet_01v8 loads, whose threshold is close to 1 V. The preamplifier outputs settled at 0.57 V, about the source voltage of the NMOS pair, so the pair ran in triode and the gain fell to 0.18. The `ib` pin also sat at 0.44 V, too low for the sinking mirror in the bias block at the slow corner. The loads and the bias devices on the analog side now use pfet_01v8_lvt. The pin voltage is 0.6 V (slow corner, fast mode) to 1.5 V (fast corner, slow mode).

## Decisions repeated the previous one

With a NAND SR latch on the latch outputs, a 0.15 mV input after a 0.3 V step the other way was decided wrongly at the typical corner in fast mode, even though the preamplifier delivered the right sign at 1 mV. A NAND gate's input capacitance depends on the state of its other input, so the stored decision loaded the two latch outputs unequally and biased the next regeneration toward the previous answer. Equal inverters now buffer both latch outputs into a NOR SR latch. The comparator decides +/-10 uV after a 0.3 V opposite step correctly at all three corners in both modes.

## Noise above budget

The first .noise estimate gave 290 uV rms at the typical corner, against a budget of 150 uV. The output band of the preamplifier was set by only about 30 fF per output, so the sampled noise was close to kT/C of that node divided by the gain. Two 100 fF MiM capacitors across the outputs, in opposite orientations, reduced the estimate to 116 uV (typical), 113 uV (slow) and 120 uV (fast). They are now 50 fF each (see the recovery section below), and the present figures are in the results table.

## Offset moved with the common mode

With pfet_01v8_lvt input devices in the PMOS pair, the comparator_offset run at tt gave offset_change_lsb = 0.23, 1.81 and 0.42 for samples 1 to 3, and sample 2 moved steadily from 5.60 mV to 7.72 mV over the range. The LVT pair was partly on in the decision range, and its share of the input transconductance fell with the common mode, from 11.4 % to 1.7 % at tt, from 14.8 % to 8.5 % at fast and from 2.4 % to 0 at slow (scratch operating-point sweep, nominal devices). Its current also flowed into the loads, so the load currents and the preamplifier gain changed with it (7.75 to 6.50 at tt).

Sample 2 at tt was then simulated with the mismatch of one group of devices at a time. Mismatch elsewhere was removed through the `mult` instance parameter, which in the kit's continuous models scales only the threshold mismatch term, so every group kept its own draw. Over the four common modes of the present testbench the offset moved by 0.97 mV with the PMOS pair alone (its weight), 0.44 mV with the loads alone and 0.75 mV with the latch alone (both through the changing gain and load currents), and by 0.05 mV with the NMOS pair alone. The four parts add up to the full sample (5.58 mV to 7.70 mV in the same testbench) within 0.13 mV. The PMOS pair's changing share was therefore the cause, directly and through the loads and the gain.

The PMOS pair now uses pfet_01v8, whose higher threshold keeps it off over the decision range, and the NMOS pair, its tail and the loads were resized so that the gain stays flat while the pair's drain-source voltage shrinks. The first resizing is described in the next section.

## Gain fell at the top of the range at the slow corner

The first resizing kept the loads at W/L 8 (8/1 diodes, 4/1 cross-coupled). At the slow corner the outputs sat at 0.70 V, so the NMOS pair had only 0.21 V across it at vcm and the gain fell from 5.96 to 5.61 over the range. comparator_offset at slow, sample 3, gave offset_change_lsb = 0.325, with the whole change in the last step (-5.56 mV to -5.86 mV). Wider loads (24/1 and 18/1) run at a lower overdrive, which raises the outputs to 0.82 V and the pair's drain-source voltage to 0.33 V, and the gain now changes by 1.7 % at the slow corner. The same sample now gives 0.058.

## Offset testbench limited by the integration tolerance

With the present sizes, the previous six-step testbench at the default reltol gave offset_change_lsb = 0.27 for sample 1 at tt. Four of its six offsets were 1.56 mV, and the other two came out 1.25 mV and 1.37 mV. The threshold of sample 2 at tt (at vcm - 0.29 V) came out 4.05, 4.20, 3.62 and 3.97 mV for maximum timesteps of 0.2, 0.1, 0.05 and 0.02 ns, so the latch decision was not converged at any of them. With reltol = 1e-4 the threshold at a 0.2 ns step agrees with a 0.02 ns step within 10 uV, and sample 1 gives 0.025. The testbench now sets reltol = 1e-4.

## Slow recovery from an opposite step

With the wider loads and the 100 fF band-limit capacitors, each preamplifier output carried about 0.7 pF. A +/-10 uV input after a 0.3 V opposite step was decided wrongly in fast mode at tt, slow and fast (scratch transient, nominal devices), because the preamplifier had not recovered within the 83 ns before the strobe. The decision on 0.6 mV was still correct. The band-limit capacitors were halved to 50 fF each, which gives correct decisions on +/-10 uV at all three corners in both modes and raises comparator_noise to 92 uV (tt), 83 uV (slow) and 102 uV (fast). The offset runs in the results table use the 50 fF capacitors.

## A narrow tail barely moves the noise

A fault that the model must see was first planned as the NMOS tail at a quarter of its width. It leaves the preamplifier's noise almost where it was: `signoff sim signoff/filadder.toml comparator_noise` with W = 12 in place of 48 gave 102.6, 90.4 and 79.6 uV at fast, tt and slow, against 101.9 uV at fast with the drawn tail. The gain stays near 8.3, and why the input-referred noise holds was not analysed further. Band-limit capacitors of a tenth of their area raised the fast figure only to 126.8 uV, because the latch's input and the wiring then set the band. An NMOS input pair of W = 2 in place of 20 cuts the gain from 9.1 to 3.0 and raises the noise to 265 uV at fast, which is the planted fault (tests/faults/narrow_comparator_pair.patch).
