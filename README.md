# filadder

filadder is a 10-bit successive-approximation ADC for a multi-sensor interface on SKY130.
It converts a single-ended input of 0 to 1.2 V at 500 kS/s from a 6 MHz clock (fast mode,
12 cycles a conversion) or at 50 kS/s from a 1.5 MHz clock (slow mode, 30 cycles, with the
comparator, reference-buffer and bus-amplifier bias cut fourfold). The DAC is a MOSFET-only
M-2M ladder used as a current divider: identical NMOS units with every gate on vdd run in
the triode region, each leg steers its current into one of two buses held at one potential,
and the upper bits are adjusted by small M-2M trim sub-ladders. The sampled input and the two complementary DAC
outputs meet on two capacitive summing nodes, and a comparator decides the sign of their
difference. The SAR logic is SystemVerilog and runs inside the ngspice transient through
d_cosim and Verilator.

```
 vin ─[1k]─ bootstrapped switch ─ C_S+ ─┬─ xp ─┐
                       (C_S- to vss)    │      ├─ comparator ── sar_logic ── code[9:0], done
   dacp ─────────────────────── C_D+ ───┘      │       ▲             │
   dacn ─────────────────────── C_D- ───── xn ─┘      clk            │ d[9:0], sample, slow
                                                                     ▼
 vdd ─ R_L ─ dacp/dacn ─ dac_output (cascodes, balance loop) ─ busp/busn ─ switch units ◄─ dac_driver
                                                                     │
                    m2m_ladder (triode units, gates on vdd, trim sub-ladders) ─ bottom ─ M_s ─ s ─ R_ref
                                                                                       ▲      │
                                                                      vref/6 ─ refbuf ─┘◄─────┘
```

## Results

Figures come from the sign-off run of `.ci/run` at commit 20a5b64 in a clean clone with an empty HOME, as CI runs it, except where a row names another run. signoff/filadder.toml ended SIGNOFF OPEN, every failed row being listed in `signoff/pending`, and signoff/m2m_ladder.toml ended SIGNOFF PASS. Three of the four planted faults were caught, and the comparator fault could not be judged, because its row, model_sndr, misses without it. The ladder core is drawn and extracted for capacitance, and every other block is a schematic with junction areas and estimated wire loads. doc/datasheet.md has the full table, and doc/design_notes the runs behind the figures.

| Row | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| Eight DC inputs, fast mode, worst \|code - ideal\| | at most 2 LSB at tt | 7 LSB, missed (first conversion after reset; the other seven within 3) | tt | adc_fast |
| The same eight inputs at every corner | at most 3 LSB | 7 / 7 / 15 LSB, missed (first conversion after reset) | tt / slow / fast | adc_fast |
| Three DC inputs, slow mode, every corner | at most 3 LSB | 3 / 3 / 2 LSB | tt / slow / fast | adc_slow |
| Ladder DNL after trim, ten samples | at most 0.5 LSB | 0.074 / 0.391 / 0.182 LSB for the ladder between ideal buses; with the bus regulators and the balance trim in the DC path over the mismatch run the row is failing | tt / slow / fast | ladder_dnl |
| Full-scale settling to 0.5 LSB, fast mode, input 0.99 vref | at most 100 ns at slow | 237.1 ns, missed (156.6 ns at fast) | slow | dac_settle |
| Return to code 0, fast mode | at most 250 ns at fast | 156.6 ns | fast | dac_settle |
| Bus balance at the strobes of SAR searches | at most 100 uV | 1558.9 / 2322.1 / 2376 uV, missed | tt / slow / fast | dac_balance |
| First full-scale conversion after the 17 us reset | at most 3 LSB | 4 / 1 / 8 LSB, missed at tt and fast | tt / slow / fast | mode_change |
| First conversion after a change of mode | at most 3 LSB | 2 / 4 / 1 LSB, missed at slow | tt / slow / fast | mode_change |
| Reference buffer phase margin, fast / slow mode | at least 55° | 79.0° / 69.5° worst | fast | loops |
| Smallest phase margin of the other loops | at least 55° | 57.4° / 60.4° / 57.1° | tt / slow / fast | loops |
| Smallest DC gain of the bus regulators | at least 72 dB | 45.3 / 40.4 / 48.5 dB, missed | tt / slow / fast | loops |
| Supply current, fast / slow mode | at most 480 / 190 uA at tt | 344.9 / 157.3 uA, with the flow's logic share of 15.8 / 3.95 uA | tt | supply |
| Comparator offset change over its common mode | at most 0.25 LSB | 0.025 LSB worst of ten samples | tt | comparator_offset |
| Comparator noise, a .noise estimate (stretch) | at most 300 uV rms | 101.9 uV rms worst | fast | comparator_noise |
| Logic bench failures, reset test unknown outputs | at most 0 each | 0 and 0 (724 codes checked) | tt | logic |
| Logic after the stock OpenROAD flow: routing violations, setup / hold slack with a 5 % derate | 0 violations, no negative slack | 0; 47.1 / 0.79 ns at slow, 49.0 / 0.10 ns at fast | slow, fast | flow |
| Model SNDR, -0.5 dBFS, worst of ten mismatch draws | at least 56 dB | 43.44 / 43.20 / 42.68 dB, missed (noise of the bus regulators) | tt / slow / fast | model |
| Model INL after trim (stretch) | at most 0.5 LSB | 2.13 / 2.21 / 2.45 LSB, missed (the ramp spreads with the noise) | tt / slow / fast | model |
| Model against transistor codes, eight DC inputs | at most 1 LSB | 6 / 6 / 14 LSB, missed (first input after reset: 71, 71 and 79 on the transistors, 65 on the model) | tt / slow / fast | model_agree |

Every open item, with its reason, is in `signoff/pending`, which `signoff run` prints. CPU time of every bench is in doc/run_times.md.

## Use

| Command | What it runs |
|---|---|
| `make conversion` | the eight DC inputs in fast mode at the typical corner, whole circuit on transistors with the logic in the loop |
| `make check` | the Python and logic tests, then `signoff run` on signoff/filadder.toml and signoff/m2m_ladder.toml |
| `make sim BENCH=dac_settle CORNER=slow` | one bench at one corner |
| `make logic` | the logic bench around the noise-free model and the Icarus reset test |
| `make model PARAMS=... INPUTS=... SEED=3` | the real-number model on a list of input voltages |
| `make layout` | draws the ladder core into build/layout and checks its wiring resistance |
| `make flow` | the SAR logic through the stock OpenROAD flow at the slow and fast corners, with its slack, routing and power figures |
| `make division` | the saturated and the triode M-2M divider side by side at tt, slow and fast |
| `make gain` | the ladder's gain error over the ten mismatch samples at each corner, into doc/gain_error.md |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and process ranges, into doc/crossings.md |

`make check` is what CI runs through `.ci/run`.

The project needs these tools on the path: ngspice 45 with d_cosim and its `vlnggen`
script, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys with read_slang and OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with the
packages in `requirements.txt` (numpy, scipy, pytest, matplotlib), and `signoff`, the
sign-off command that judges every bench against the specification's limits. The last
line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending` with its reason.

## Blocks

| Cell | Function |
|---|---|
| `sample_hold` | bootstrapped NMOS switch onto C_S+ (cap_mim_m3_1), bottom-plate switch, dummy C_S-, coupling caps C_D+ and C_D-, reset switches of xp and xn |
| `m2m_ladder` | ten-section M-2M divider of triode nfet_01v8_lvt units (W/L 12/6), each leg a static unit under a pair of switch units, trim pool and M-2M trim sub-ladders of W/L 1/8 units for bits 9 to 6 |
| `dac_driver` | transistor buffers to the switch gates from the rail that ties the static gates, trim steering logic |
| `dac_output` | bus amplifiers and nfet_01v8_lvt cascodes holding busn at vbus and busp at busn, balance amplifier with its trim, standing currents, load resistors |
| `refbuf` | two-stage Miller op-amp forcing vref/6 across R_ref through M_s, divider filter precharged during reset |
| `comparator` | complementary-input preamplifier, StrongARM latch, SR output |
| `bias` | mirrors from the 10 uA bias current, vbus, vcm, filters precharged during reset |
| `logic_buffer` | buffers from the logic to the sampler, the comparator and the bias |
| `filadder` | top level, with `sar_logic` through d_cosim |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | 0 to 1.2 V, driven through 1 kOhm |
| vref | input | 1.2 V reference |
| ibias | input | 10 uA into the pin |
| clk | input | 6 MHz fast, 1.5 MHz slow |
| rst_n | input | asynchronous reset, active low |
| speed | input | 1 fast, 0 slow |
| t9_0..t9_7, t8_0..t8_6, t7_0..t7_4, t6_0..t6_3 | input | static trim codes of bits 9 to 6, 1/16 LSB a step (about ±8, ±4, ±1 and ±0.5 LSB) |
| bal0..bal6 | input | static balance trim of the bus amplifiers, middle code 64 |
| code0..code9 | output | result, updated at the end of each conversion |
| done | output | high for one clock cycle when the code is updated |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level |
| `layout/` | the Magic script that draws the ladder core |
| `crossings/` | the extra corners of `make crossings` |
| `benches/` | ngspice decks, one for each group of figures |
| `rtl/` | SAR logic and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model around the SAR logic |
| `flow/` | the OpenROAD flow script, its settings and constraints |
| `filadder/` | Python measurement, trim, spectrum and model bench scripts |
| `scripts/` | generators of the tables and plots in doc/ |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, the logic's directed bench, logic bench and reset test, planted faults, test cases and fixtures |
| `doc/` | design review, design notes and datasheet |
