# filadder datasheet

filadder is a 10-bit successive-approximation ADC on SKY130 with two speeds, 500 kS/s from
a 6 MHz clock and 50 kS/s from a 1.5 MHz clock. The input is sampled by a bootstrapped NMOS
switch onto a 1 pF MIM capacitor. The DAC is a MOSFET-only M-2M ladder of identical NMOS
units in the triode region, with every gate on vdd, used as a current divider. Each leg
steers its share of the 80 uA reference current into one of two buses, which regulated
cascodes hold at one potential and which drive load resistors. Small M-2M trim sub-ladders
adjust bits 9 to 6. The sampled input and the two complementary DAC outputs meet on two
capacitive summing nodes, and a comparator decides the sign of their difference.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | 0 to 1.2 V, single-ended, driven through 1 kOhm |
| vref | input | 1.2 V reference, loaded by a gate and a divider of more than 1 MOhm |
| ibias | input | 10 uA into the pin |
| clk | input | 6 MHz in fast mode, 1.5 MHz in slow mode |
| rst_n | input | asynchronous reset, active low |
| speed | input | 1 for fast mode, 0 for slow mode, synchronised |
| t9_0..t9_7, t8_0..t8_6, t7_0..t7_4, t6_0..t6_3 | input | static trim codes of bits 9 to 6 |
| bal0..bal6 | input | static balance trim of the bus amplifiers |
| code0..code9 | output | result, updated at the end of each conversion |
| done | output | high for one clock cycle with each new code |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | °C |
| Reference vref | | 1.2 | | V |
| Bias current into ibias | | 10 | | uA |
| Input vin | 0 | | 1.2 | V |
| Clock, fast mode | | 6 | | MHz |
| Clock, slow mode | | 1.5 | | MHz |
| Reset after the supply is up | 17 | | | us |

## Conversion

A frame is 12 clock cycles in fast mode and 30 in slow mode. The sampler holds at the
falling edge of the last cycle, the MSB trial follows at the rising edge of cycle 0, and
the comparator is strobed at the falling edge of cycles 0 to 9. The code is updated and
done is high for cycle 10, after which the DAC returns to code 0 and the sampler tracks
for 1.5 cycles (250 ns, fast) or 19.5 cycles (13 us, slow).

| Event | Time |
|---|---|
| hold (summing-node reset opens, input switch opens, C_S+ to vss) | falling edge of the last cycle |
| MSB trial | rising edge of cycle 0 |
| strobe for bit 9-k | falling edge of cycle k, k = 0 to 9 |
| code updated, done high, DAC to code 0, tracking starts | rising edge of cycle 10 |

## Reset and wake-up

While rst_n is low the sampler holds with the bootstrap capacitor charging, and the
filters of vcm, vbus and vref/6 are precharged. Reset must be held for 17 us after the
supply is up, which the slowest corner sets. In scratch transients of the bias block, the
reference buffer and the ladder with rst_n held low, outside sign-off, s came within
0.05 % of its final value after 13.7 us at tt, 16.7 us at slow and 11.0 us at fast.
Every testbench holds reset for exactly 17 us.

After reset the logic takes the speed pin through its two-flop synchroniser, starts with a
track phase in the mode that the pin selects, and gives no done in the frame that reset
ends.

## Speed change

A change of the speed pin abandons the frame in progress and applies the new bias at once.
A change to slow mode withholds done for one whole frame. A change to fast mode withholds
done for seven whole frames (14 us), because the reference node s is kicked by about 30 mV
when the reference buffer's bias steps up fourfold and settles for 10 to 13 us. The kick
is not removed at its cause; done is withheld until it has settled.

## Trim

Each trimmed bit has a sub-ladder of binary branches fed from a pool branch at the
ladder's bottom node, which takes p = 1/65.17 of the reference current at tt. A branch
follows its bit when its trim bit is 1 and the bit's complement when it is 0, so the trim
moves the bit's weight symmetrically about nominal in steps of 1/16 LSB. The load
resistors are 3·R_ref/(1 - p) with p = 1/64.92, which restores the gain that the pool
takes within 0.006 %.

| Trim | Pins | Range | Step | Middle code |
|---|---|---|---|---|
| bit 9 | t9_0..t9_7 | ±255/32 LSB | 1/16 LSB | 128 |
| bit 8 | t8_0..t8_6 | ±127/32 LSB | 1/16 LSB | 64 |
| bit 7 | t7_0..t7_4 | ±31/32 LSB | 1/16 LSB | 16 |
| bit 6 | t6_0..t6_3 | ±15/32 LSB | 1/16 LSB | 8 |
| balance | bal0..bal6 | about ±1.1 mV at tt, which does not cover the balance amplifier's offset over the mismatch run | 17 uV at tt (9 to 23 uV over the corners) | 64 |

The bit trims are found once for each part at the typical corner (tt, 27 °C, 1.8 V) and
held at every corner. The procedure measures the major-carry step of each trimmed bit
with the bits below it set, and the gain of each trim branch, and picks the codes that
bring each carry step to one LSB, starting from bit 6 (filadder/trim.py). Bit 9 also
takes up the scale error of bits 8 to 6, so its range is the widest. The balance trim
sets the bus amplifiers' offset, and is found at tt in fast mode with the buses at code
512. For a ladder without mismatch the codes are 158, 71, 17 and 8 for bits 9 to 6 and
66 for the balance.

## Results

Unless a row names another run, figures come from the sign-off run of `.ci/run` at
commit 20a5b64 in a clean clone with an empty HOME, as CI runs it, which ended SIGNOFF
OPEN for signoff/filadder.toml and SIGNOFF PASS for signoff/m2m_ladder.toml. The ladder core is drawn and extracted for
capacitance, and every other block is a schematic with junction areas and estimated wire
loads. Rows marked missed are listed in `signoff/pending` with their reasons.

| Parameter | Condition | Result | Limit | Corner | View | Bench |
|---|---|---|---|---|---|---|
| Resolution | | 10 bits | | | | |
| Conversion rate | fast / slow mode | 500 / 50 kS/s | | | | |
| DC error, eight inputs | fast mode | 7 LSB, missed (first conversion after reset; the other seven within 3) | 2 LSB | tt | extracted ladder | adc_fast |
| DC error, eight inputs | fast mode | 7 / 7 / 15 LSB, missed (first conversion after reset) | 3 LSB | tt / slow / fast | extracted ladder | adc_fast |
| DC error, three inputs | slow mode | 3 / 3 / 2 LSB | 3 LSB | tt / slow / fast | extracted ladder | adc_slow |
| First full-scale conversion after the 17 us reset | fast mode | 4 / 1 / 8 LSB, missed at tt and fast | 3 LSB | tt / slow / fast | extracted ladder | mode_change |
| First conversion after a change of mode | both directions | 2 / 4 / 1 LSB, missed at slow | 3 LSB | tt / slow / fast | extracted ladder | mode_change |
| Ladder DNL after trim | ten samples, trim found at tt and held | 0.074 / 0.391 / 0.182 LSB for the ladder between ideal buses; with the bus regulators and the balance trim in the DC path over the mismatch run the row is failing | 0.5 LSB | tt / slow / fast | extracted ladder | ladder_dnl |
| Ladder gain error | ten samples, worst, ladder between ideal buses | 0.40 / 0.43 / 0.37 % (`make gain` tables from runs of commit 96f8466, doc/gain_error.md) | 0.25 % planned | tt / slow / fast | extracted ladder | ladder_dnl |
| DAC settling, full-scale step to 0.5 LSB | fast mode, input 0.99 vref | 237.1 ns, missed (156.6 ns at fast) | 100 ns | slow | extracted ladder | dac_settle |
| DAC return to code 0 | fast mode | 156.6 ns | 250 ns | fast | extracted ladder | dac_settle |
| Bus balance at the strobes | SAR searches and full-scale steps, both modes | 1558.9 / 2322.1 / 2376 uV, missed | 100 uV | tt / slow / fast | extracted ladder | dac_balance |
| Reference buffer phase margin | fast / slow mode, worst corner | 79.0° / 69.5° | 55° | fast | extracted ladder | loops |
| Other loops, smallest phase margin | both modes, codes 0, 1, 512, 1022, 1023 | 57.4° / 60.4° / 57.1° | 55° | tt / slow / fast | extracted ladder | loops |
| Bus regulator DC gain, smallest | both modes, codes 0, 1, 512, 1022, 1023 | 45.3 / 40.4 / 48.5 dB, missed | 72 dB | tt / slow / fast | extracted ladder | loops |
| Bus imbalance with the balance trim held | operating point, without mismatch | 20.0 uV worst | 100 uV planned | slow | extracted ladder | loops |
| Supply current | fast / slow mode | 344.9 / 157.3 uA, with the flow's logic share of 15.8 / 3.95 uA | 480 / 190 uA | tt | extracted ladder | supply |
| Comparator offset change over its common mode | ten samples | 0.025 LSB | 0.25 LSB | tt | schematic | comparator_offset |
| Comparator input noise, a .noise estimate | | 101.9 uV rms worst | 300 uV rms (stretch) | fast | schematic | comparator_noise |
| Logic bench failures | random inputs, resets and speed changes, 724 codes | 0 | 0 | tt | model and RTL | logic |
| Outputs unknown after reset | Icarus, 16 resets with unknown inputs | 0 | 0 | tt | RTL | logic |
| Logic routing violations | stock OpenROAD flow, sky130_fd_sc_hd | 0 | 0 | | layout of the logic | flow |
| Logic setup / hold slack, 5 % derate | 6 MHz, ss -40 °C 1.60 V | 47.1 / 0.79 ns | 0 ns | slow | layout of the logic | flow |
| Logic setup / hold slack, 5 % derate | 6 MHz, ff -40 °C 1.95 V | 49.0 / 0.10 ns | 0 ns | fast | layout of the logic | flow |
| Logic power | 6 MHz, report_power estimate | 20.7 / 30.8 uW | | slow / fast | layout of the logic | flow |
| Model SNDR, worst of ten mismatch draws | -0.5 dBFS, 4096 samples, fast mode | 43.44 / 43.20 / 42.68 dB, missed (noise of the bus regulators) | 56 dB | tt / slow / fast | model on block figures of the corner | model |
| Model INL after trim, worst of ten draws (stretch) | code-density ramp | 2.13 / 2.21 / 2.45 LSB, missed (the ramp spreads with the noise) | 0.5 LSB | tt / slow / fast | model | model |
| Model against transistor codes | the eight DC inputs of adc_fast | 6 / 6 / 14 LSB, missed (first input after reset: 71, 71 and 79 against 65) | 1 LSB | tt / slow / fast | model and extracted ladder | model_agree |

The logic runs in d_cosim and draws nothing in the transient, so the supply bench adds
its current from the flow's power report (doc/design_notes/flow.md).

## Noise

The model bench takes each noise term of the converter at the corner of its run, referred
to the input. The sampling term is a kT/C computation, and the DAC, reference and
comparator terms are estimates from .noise, because ngspice has no periodic noise
analysis. The DAC term is the noise of the whole DAC chain (bias, reference buffer,
drivers, ladder, bus regulators and load resistors) as a decision sees it against the
hold, and it holds the ladder and load-resistor shares of the plan's budget.

| Term | Budget | tt | slow | fast |
|---|---|---|---|---|
| sampling, kT/C on the summing node | 140 uV | 132 uV | 116 uV | 144 uV |
| DAC chain, with the load resistors and the ladder | 216 uV | 3395 uV | 3558 uV | 3822 uV |
| sink and reference buffer | 120 uV | 134 uV | 123 uV | 145 uV |
| comparator | 250 uV | 194 uV | 174 uV | 214 uV |
| total | 380 uV | 3406 uV | 3567 uV | 3833 uV |

The figures are from the model bench of the sign-off run at commit 20a5b64.
The DAC term's budget is the plan's ladder and load shares together. Almost all of the
DAC term is the thermal noise of the two bus amplifiers, which the ladder's capacitance
and conductance turn into current through the load resistors, and it keeps the model
at 42.7 to 43.4 dB against the 56 dB that the specification requires. With the two bus
amplifiers noiseless, the rest of the chain gives 418 / 433 / 464 uV, and the model
still gives 55.84 dB at the fast corner (scratch runs, doc/design_notes/dac_output.md),
so the row needs a change of the DAC output's plan. This is listed in `signoff/pending`.
The reference term reaches the input multiplied by about 3 at mid scale, and the
reference buffer's noise at s (45 to 48 uV, against 40 uV planned) is listed there too.

## Plots

![DNL and INL of the ladder before and after trim at the slow corner, the worst of ten mismatch samples](ladder_dnl_slow_worst.png)

The ladder plot is made by `python3 -m scripts.plot_ladder` from the folder of sample 5
of `signoff sim signoff/filadder.toml ladder_dnl --corner slow --samples 10` (extracted
ladder, circuits of commit 96f8466), the worst of the ten samples at the worst corner.
The trim found at tt removes the 2.46 LSB error at the carry of bit 9 but for
-0.39 LSB there at slow, within the 0.5 LSB that the specification allows.

![DAC settling into the summing nodes at the slow corner, fast mode](dac_settle_slow.png)

The settling plot is made by `python3 -m scripts.plot_settling` from the run folder of
`signoff sim signoff/filadder.toml dac_settle --corner slow` (extracted ladder) on the
circuits of commit b8224c2, with the top input held. It shows xp - xn after the full-scale
step up and the return to code 0, in LSB from each final value. The step up stays outside
half an LSB until 124.6 ns and the return until 237.1 ns, against the 100 ns that the
specification allows.

![Spectrum of the model's -0.5 dBFS sine, fast corner, the worst of ten draws](model_spectrum_fast.png)

The spectrum plot is made by `python3 -m scripts.plot_spectrum` from draw 3 of the model
bench at the fast corner (`signoff sim signoff/filadder.toml model --corner fast` on
the bench and circuits of commit 20a5b64, which gave the same 42.68 dB in its sign-off run), the worst draw at the worst corner.
Its floor is the noise of the bus regulators. The model's DAC settles with a time
constant of 4 ns, computed from the load resistors and the summing node, while
dac_settle shows a slower tail from the bus loops, so the model's SNDR is optimistic on
settling.

![Layout of the ladder core](m2m_ladder_layout.png)

The layout plot is made by `python3 -m scripts.plot_layout` from the GDS that `make
layout` draws, with the bus planes on metal 3 and metal 4 left out.
