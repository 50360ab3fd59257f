# Converter

## Conversions before the bias settled

The first whole-circuit run at tt released reset 2.3 us after the supply ramp and read
codes 1023, 992, 287 and 352 for the first four inputs, while the last three were within
1 LSB. Waveforms of a 7 us run showed vg reaching 1.1 V only after about 4 us, vbus
after 5 us, and the reference node s starting to rise after 5 us, because the vg and
vbus decoupling capacitors charge from the bias currents and the filtered vref divider
settles with a time constant of about 2 us. The testbenches now hold reset for 15 us in
fast mode (adc_fast, supply). In slow mode the first track lasts 13 us, so reset is held
for 8 us (adc_slow). The datasheet gives the wake-up time.

## A withheld frame after every reset in slow mode

The logic left reset in fast mode, so a part reset with the speed pin low saw a mode
change two cycles later, abandoned the frame and withheld done for a whole 20 us slow
frame. The logic now passes the pin through the synchroniser for two cycles after reset
and starts its first frame in the mode the pin selects, without a change. The directed
logic test covers a reset in slow mode.

## Trim gains read at half their value

The first ladder_dnl bench took a trim branch's weight as the change of busp current with
its bit set. A branch that follows its bit instead of the complement moves its current
with the bit in both states, so its weight changes by twice that current. With half the
gain the trim search overshot by a factor of two and made the DNL worse than at mid code
(0.26 against 0.08 LSB at tt without mismatch). The gain is now twice the current that
the branch moves, and the trim brings the same ladder to 0.06 LSB.

## Slow-mode supply current

The slow-mode supply current was 211 uA at tt against 190 uA (supply bench) while only the
comparator and refbuf bias were cut fourfold. The bus and balance amplifiers of dac_output
are now cut with them, and the supply bench read 155.2 uA in slow mode at tt (clean-clone
sign-off run at commit 9dd7364).

## First conversion depends on the time step

adc_fast at tt was run twice on the circuits of commit 07604da, each alone on the machine: with the bench's maximum step of 1 ns it took 17 min and read code 71 for the first input (64.3 LSB) and 959 for 960.3 LSB; with a maximum step of 5 ns it took 12.5 min and read 67 and 957. The other six codes moved by at most 2 LSB. Because the first conversion's code moves with the step, the 1 ns step was kept, and the bench's error on the first conversion is partly a numerical one that is not yet understood.

## Slow-mode gain error at 960.3 LSB (open)

adc_slow reads 956 or 957 for 960.3 LSB at tt, slow and fast, against 959 from adc_fast at tt, so the dc_slow row misses by one LSB. The cause is not found. Scratch runs of the analog blocks at tt, listed below, show no error that slow mode adds. They ran on the schematics of commit f34fac9 (ladder schematic, nominal devices, the trim and balance codes of converter.spi), with one ngspice thread each, and the decks were not committed.

The DAC chain (bias, refbuf, dac_driver, m2m_ladder, dac_output) was solved at codes 0, 1, 64, 576, 960 and 1023 by operating points in both modes.

| Figure, tt | Fast mode | Slow mode |
|---|---|---|
| s | 199.991 mV | 199.983 mV |
| dacp − dacn, code 0 to 1023 | 1.201686 V | 1.201652 V |
| dacp − dacn at code 960 | 0.526235 V | 0.526236 V |
| busp − busn, every code | −6.6 to −6.8 µV | +1.9 to +2.3 µV |
| movement of corr, code 0 to 960 | 4.0 mV | 4.4 mV |

The full scale agrees between the modes within 0.003 %, and s within 0.004 %, both well under 0.1 LSB at code 960. The reference and the static DAC are therefore not the cause.

The comparator alone, with 2.5 µA into ib (slow mode) and the deck of comparator_offset, decided within ±10 µV of zero at all four common modes from vcm − 0.29 V to vcm (tt, nominal devices).

A transient of the DAC chain with sample_hold and the comparator ran two frames with the bench's timing in each mode. The clock is 6 or 1.5 MHz, the hold falls on the falling edge of the last cycle, and the track lasts 1.5 or 19.5 cycles at code 0. The input steps from 576.3 to 960.3 LSB 50 ns after the first frame ends, and the codes follow an ideal converter through buffered sources. The table gives xp − xn just before the strobe of the trial at code 960, where an exact converter would give −0.16 mV (0.53 mV a code at these nodes). The last column converts the difference into LSB at the input.

| Mode | Options, maximum step | xp − xn, trial 960 | Error at 960 |
|---|---|---|---|
| fast | gear, klu, 1 ns | 1.44 mV | −3.0 LSB |
| fast | gear, klu, bypass=1, 1 ns (as adc_fast) | 2.03 mV | −4.1 LSB |
| fast | gear, klu, bypass=1, 2 ns | 2.16 mV | −4.4 LSB |
| slow | gear, klu, 2 ns | 1.04 mV | −2.3 LSB |
| slow | gear, klu, bypass=1, 2 ns (as adc_slow) | 0.49 mV | −1.2 LSB |
| slow | gear, klu, bypass=1, 1 ns | 1.10 mV | −2.4 LSB |

Both modes show a systematic error of 1 to 4 LSB at code 960, and slow mode is not the worse one. The options of the converter benches move the figure by about 1 LSB in each direction. With bypass=1, s stays frozen through the whole slow-mode run, at 199.893 mV with a 2 ns step and at 199.986 mV with 1 ns, against 199.970 mV without bypass, and dacp − dacn at the hold moves by up to 1.0 mV. busp − busn ran at −0.8 to −0.1 mV during the fast-mode conversion and at +0.2 to +0.1 mV in slow mode, while the balance loop follows each new code. That is far outside the 0.1 mV bus budget but alike in both modes.

The same runs were repeated with bypass=1 along the path that the converter takes after it rejects 960 (trials 928, 944, 952, 956, 958 and 959). xp − xn crosses zero near 957.0 in fast mode (1 ns) and near 957.6 in slow mode (2 ns), so both modes would read 956 or 957 there, as adc_slow does. Without bypass, along the same path, xp − xn at trials 956 and 958 was −1.04 and +0.06 mV in fast mode (1 ns) and −1.02 and +0.05 mV in slow mode (2 ns), so both modes cross zero near 957.9 and agree within 0.03 LSB. Up to the trial at 960 the bypass decks differ from the previous ones only in later breakpoints, yet xp − xn at that trial moved from 2.03 to 1.72 mV in fast mode and from 0.49 to 1.39 mV in slow mode, which is up to 1.7 LSB of numerical spread from bypass alone.

Two differences from adc_slow remain untested. The benches simulate the extracted ladder rather than the schematic, and the logic reaches the analog blocks through d_cosim and its bridges. The benches run with a bypass setting that moves a single decision by up to 1.7 LSB, and the first conversion of adc_fast already moves with the time step (see above). The blocks show a gain error of about −0.25 to −0.3 % in both modes, and the dc_slow miss of one LSB lies within the numerical spread of the converter benches. No block was changed. The next step is to run the converter benches without bypass, or to repeat these runs on the extracted ladder with the logic through d_cosim.

## Converter benches without bypass

The converter benches were then run without ngspice's bypass option, with the deck's `.options method=gear klu` and nothing else changed, in a scratch copy of commit 2ebb2c6 (extracted ladder, logic through d_cosim, `signoff sim signoff/filadder.toml BENCH --corner CORNER`, four runs sharing the machine).

| Bench, corner | Codes without bypass | Error | With bypass (sign-off run of 9dd7364) |
|---|---|---|---|
| adc_fast, tt | 67, 191, 261, 508, 576, 702, 762, 957 | 3 LSB | 7 LSB (71 for 64.3 LSB) |
| adc_slow, tt | 66, 574, 957 | 3 LSB | 4 LSB |
| adc_slow, slow | 68, 574, 957 | 4 LSB | 4 LSB |
| adc_slow, fast | 64, 575, 958 | 2 LSB | 4 LSB |

Without bypass the first conversion after reset in fast mode moves from 71 to 67, and the slow mode reads 957 or 958 for 960.3 LSB, as the two-frame runs above predicted. dc_fast would then be met at tt (3 LSB) and dc_slow at tt and fast, while dc_fast_typ (3 against 2 LSB) and dc_slow at slow (4 LSB, again the first conversion after reset) still miss. A run took 22 min against 17 min with bypass, on a shared machine. The change is not made yet, because every converter bench (adc_fast at slow and fast, mode_change and supply) must be rerun with it at every corner before the pending rows can be set from its figures.

## Converged runs with the W/L 12/6 ladder

Every bench now runs at reltol = 1e-4 without bypass, set in the configuration's `[spice]` options. The runs below are `signoff sim signoff/filadder.toml BENCH --corner CORNER` of commit a98ac11 (adc_fast) and b8224c2 (adc_slow, mode_change, supply), with the ladder extracted and the trims held at 158, 71, 17 and 8 and the balance at 66. Up to eleven simulations shared the eight cores.

| Bench, corner | Codes | Error |
|---|---|---|
| adc_fast, tt | 71, 195, 260, 507, 575, 703, 763, 957 | 7 LSB |
| adc_slow, tt | 65, 574, 957 | 3 LSB |
| adc_slow, slow | 67, 574, 957 | 3 LSB |
| adc_slow, fast | 64, 575, 958 | 2 LSB |

dc_slow is met at every corner. The first conversion after reset in fast mode reads 71 for 64.3 LSB again, where the W/L 8/4 ladder without bypass read 67, and the other seven inputs lie within 3 LSB. dac_settle gives 237 ns at slow and 157 ns at fast on the same commit (doc/design_notes/dac_output.md), against the 83 ns window of the MSB.

### Convergence

For each convergence run the deck that signoff assembled for the tt run was copied with its netlist and initialisation file into a scratch folder, `.options reltol=1e-5` was added after the configuration's options line, and the maximum time step was halved. ngspice ran it in that folder with the same initialisation file.

| Bench at tt | reltol 1e-4 | reltol 1e-5, half the maximum step |
|---|---|---|
| adc_fast, codes (1 ns step, 0.5 ns) | 71, 195, 260, 507, 575, 703, 763, 957 | 71, 195, 260, 507, 575, 703, 763, 957 |
| adc_fast, reset_margin_ns | 83.81 | 83.82 |
| adc_slow, codes (2 ns step, 1 ns) | 65, 574, 957 | 65, 574, 957 |

mode_change has no such run yet (signoff/pending). The run for dac_balance is in doc/design_notes/dac_balance.md.
