# Real-number model and logic bench

The model (model/filadder_model.sv) is the converter's analog side written as real-valued equations around the RTL. It instantiates `sar_logic` itself, so every trial code, strobe, hold and done comes from the logic that goes into the circuit. The model has no balance loop, so it passes `balance_en` out as a port and uses it for nothing. The DAC level of every code, the comparator offset, the settling and the noise come from a parameter file, and Icarus runs it (`iverilog -g2012`). filadder/model_sim.py writes the parameter file, compiles the model into a run folder and returns one code for each input.

## Equations

The input is held at the falling edge of `sample` with the kT/C draw of the sampling capacitor:

v_s = v_in + n_sampling

Each change of the trial code `d` at a rising clock edge (time t_k) starts a first-order step of the DAC from wherever it has got to towards the level of the new code:

v_dac(t) = L[d] - (L[d] - v_dac(t_k)) exp(-(t - t_k)/tau_dac)

When the previous step has settled, what is left at the strobe is (L[new] - L[old]) exp(-t/tau_dac). The decision common mode falls below vcm in proportion to the trial level, and the comparator offset follows it by linear interpolation in the offset table, held at its ends:

drop = cm_span L[d] / vref, V_os = offset(drop)

At each strobe (falling clock edge with `strobe_en` high, half a cycle after the trial change) the preamplifier input is

x = v_s - v_dac(t_strobe) - V_os + n_comparator + n_dac + n_reference

and the preamplifier, still moving from the previous decision's input x_prev, presents

y = x - (x - x_prev) exp(-(t_strobe - t_k)/tau_preamp)

to the latch, which gives `cmp` = 1 when y >= 0. For the MSB, x_prev is the input at the hold with the DAC at code 0. A time constant of zero means settled.

Every n is a Gaussian draw with the rms of its budget term, from one splitmix64 stream seeded by the caller and turned into normal values by Box-Muller. The sampling term is drawn once for each hold, and so is the reference term, because the reference buffer's loop (about 200 kHz unity gain in fast mode) holds its noise nearly constant over the 1.67 us of a conversion's decisions. The DAC and comparator terms are drawn once for each decision. The DAC term is the noise of the whole DAC chain as a decision sees it, the difference between what the hold left on the summing nodes and what the strobe takes, so it carries both samples in one draw and leaves out the correlation between decisions. The choice matters: with 2 LSB rms on one term and a constant input, a draw for each hold spreads the codes by 2.0 LSB rms and a draw for each decision by 1.45 LSB (tests/test_model_sim.py).

The model runs at 6 MHz in fast mode and 1.5 MHz in slow mode, so a strobe comes 83.3 ns or 333 ns after its trial change.

## Parameter file

write_params checks a parameter set and writes it as text, and both read_params and the model reject a file that is missing, truncated or garbled, or that lacks a key, gives one twice or has a level list of another length than 1024. Each scalar is a line `key value`. `offset N` is followed by N pairs of drop and offset, with the drops rising, and `level 1024` by the 1024 levels.

| Key | Unit | Meaning |
|---|---|---|
| vref | V | reference voltage |
| level | V | input that balances each trial code (ideal K vref/1024) |
| offset | V, V | comparator offset against the drop of the decision common mode below vcm |
| cm_span | V | drop of the common mode at full-scale trial level |
| noise_sampling, noise_dac, noise_reference, noise_comparator | V rms | input-referred budget terms |
| tau_dac, tau_preamp | s | settling time constants |

convert() adds one dummy frame after reset, holding the first input, and drops its code. Every code is written with the number of the hold it belongs to, so a frame that gives no done shows up as a missing code and raises ModelError rather than shifting the codes that follow. 4096 conversions in fast mode take about 6 s.

## Logic bench

filadder/logic_bench.py (`make logic`, the `logic` bench of signoff/filadder.toml) runs tests/rtl/logic_bench.sv on the model with four fixed seeds and then the reset test. The bench's parameter file has no noise and no settling, uneven steps (0.3 LSB rms, seeded), a step of 2.1 LSB at the MSB carry and an offset that moves from +1.2 to -2.1 LSB over the common-mode range. The code of every input is then exact, and the bench computes it by its own bit-by-bit search over the same levels and offset.

Each seed starts in a random mode, changes the speed pin just after the first release of reset, and runs 40 segments of 2 to 11 frames. After each segment it changes the speed pin at a random cycle of a frame, resets at a random point of a frame, or does nothing. Half of the resets are followed by a change of the pin within four cycles of the release. Inputs are random over -0.02 V to vref + 0.02 V, with full scale, zero and exact DAC levels among them.

| Case | Checked |
|---|---|
| every done | it belongs to an input held since the last reset, change or done, and its code is the expected one |
| every hold | the previous input got its done unless its frame was withheld or abandoned |
| change to slow mode | from the third rising edge after the pin moves, the frame in progress and the next whole frame give no done and the one after gives done, and `slow` follows by that edge |
| change to fast mode | the same with seven whole frames withheld, the eighth giving done |
| change before the first rising edge after the release of reset | the new mode is taken before the first frame, which gives done |
| reset at a random point of a frame, with a random speed pin | outputs at their reset values (`balance_en` high), no done before the first hold, the first held input gets its done, `slow` follows the pin before the first frame |
| steady frames | tracking starts in cycle 10 and the hold follows cycle 11 or 29, strobes only in cycles 0 to 9 after a hold, the DAC at code 0 while tracking |
| every falling clock edge | no output of `sar_logic`, `balance_en` included, is X or Z |

The bench counts a failure for every broken check and also when a case was never reached or fewer than 100 codes were checked. It prints `failures = N`.

The reset test (tests/rtl/logic_reset.sv) drives `sar_logic` alone. In each of 16 trials it asserts reset with the clock, the speed pin and the comparator unknown, runs the clock in reset, and releases reset at a random phase with a random speed pin while the comparator stays unknown until its first strobe. It then watches all 25 output bits for 90 clock cycles and prints the number of output bits that were X or Z at any check as `reset_unknowns = N`.

filadder/logic_bench.py exits non-zero when a simulation fails or when a figure line is missing or appears twice.

## Results

| Figure | Value | Run |
|---|---|---|
| failures | 0 | `signoff sim signoff/filadder.toml logic --corner tt`, commit b8224c2 |
| reset_unknowns | 0 | the same |
| codes checked | 724 | the same |
| failures with tests/faults/done_after_speed_change.patch | 68 | `python3 -m filadder.logic_bench` in a scratch copy of commit b8224c2 with the patch applied |

The planted fault drops the clearing of `valid` on a change of speed, so the first whole frame in the new mode raises done. Every one of its failures is a done in a withheld frame (read with the bench's limit of 20 messages a seed raised). A change made within the seven withheld frames of an earlier change to fast mode finds `valid` already clear, so the 71 changes acted on in the four seeds give 68 failures.

## Icarus traps

Three faults of vvp 13 were met while the model was written, and each is worked around in the source:
- An automatic task with a local string queue crashes vvp as the simulation starts, even if it is never called, so the parameter reader is a static task.
- A `case` on a string variable takes its first item whatever the string holds, with a VVP error about operand widths, so the keys go through an `if` chain.
- `$isunknown` of a concatenation can read true for known bits, so the logic bench reduces the outputs with `^` and compares with X.
