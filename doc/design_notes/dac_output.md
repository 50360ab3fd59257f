# dac_output design notes

dac_output holds both ladder buses at one potential and turns the two bus currents into the voltages dacp and dacn on the load resistors R_L. The busn amplifier holds busn at vbus through an nfet_01v8_lvt cascode whose drain is dacp. The busp amplifier compares busp with busn directly and drives the other cascode, whose drain is dacn, so busp follows busn at the speed of the bus loops. A two-stage balance amplifier senses busp − busn and integrates it onto a correction node, corr, which drives a small trim pair inside the busp amplifier. The balance loop therefore removes only the slowly varying offset of the busp amplifier, and the two buses agree to within the balance amplifier's own offset. A static trim removes that offset.

| Port | Function |
|---|---|
| busp, busn | ladder buses, held at vbus |
| dacp, dacn | drains of the busn and busp cascodes on R_L |
| vbus | bus reference from bias, gates only |
| bal6..bal0 | static balance trim, binary |
| slow | high in slow mode, cuts every amplifier and standing current fourfold |
| ib | 2.5 µA sunk by the ib_out output of bias |
| vdd, vss | supply |

## Bias and mode

Every current in the cell is mirrored from one rail, nb, which carries 1 µA in fast mode and 0.25 µA in slow mode. pb follows nb, so the amplifier tails, the second stage of the balance amplifier, the standing currents and the trim currents all scale together with the mode.

## Bus amplifiers

Both bus amplifiers are the same cell. Each is a symmetrical OTA with a pfet_01v8_lvt pair in weak inversion (4 µA tail) and a threefold output mirror for slew. Both mirrors are wide-swing cascodes (W/L 0.5 µm cascodes, biased by weak diodes from the mode-scaled rails), which cut the code-dependent input error about threefold. Without them the output swing of about 75 mV between codes 0 and 1023 left 1.3 to 1.5 mV of input error in each amplifier at the slow corner. The output drives the cascode gate directly and a 0.8 pF MIM capacitor through a 24 kΩ res_high_po resistor. The capacitor sets the dominant pole, and the resistor adds a zero near 8 MHz, which returns the phase that the mirror, cascode and bus poles take near the crossover (13 to 23 MHz in fast mode, 3 to 6 MHz in slow mode at tt). The cascodes are nfet_01v8_lvt of W/L 60/0.5, wide enough that the amplifier's output keeps its headroom at the slow corner.

The busn amplifier compares busn with vbus. The busp amplifier compares busp with busn. A second, narrow pair (W/L 1/8 on a 1 µA tail) in each amplifier feeds the same diode loads and has about 1/25 of the main pair's g_m, with a range of about ±13 mV referred to the main input. In the busp amplifier it compares corr with vbus and carries the balance correction. In the busn amplifier both of its gates sit on vbus, so the two amplifiers stay identical.

## Balance amplifier

The first stage is a pfet_01v8_lvt pair of W/L 40/4 in weak inversion on a 2 µA tail, loaded by an NMOS mirror of W/L 4/4. The busp device drives the mirror diode and the busn device the first-stage output. The second stage is an NMOS common-source device made of eight units of the mirror diode, fed with eight times the diode current from pb, so the first-stage output rests at the diode voltage in both modes and at every corner. That removes the systematic offset of the first cut, in which the output of a single stage had to sit at corr (about vbus) while its diode sat at the NMOS Vgs.

A 4 pF Miller capacitor from corr to the first-stage output sets an integrator. Because corr acts through the trim pair, the balance loop crosses at about 60 kHz in fast mode and 28 kHz in slow mode (loops testbench, tt), far below the bus loops. A slow balance loop must be used, because the integrator otherwise charges during the bus transient of each DAC step and takes several of its own time constants to recover (see the design history). A 4 kΩ resistor in series with it, about 1/g_m of the second stage in fast mode, removes the right half-plane zero. The DC gain of the two stages leaves a few microvolts at the input for the whole movement of corr with mode, corner and code.

The balance trim steers binary-weighted currents of 1/60 of pb, built from fingers of one unit device, to either the mirror diode or the first-stage output. A fixed unit on the first-stage output centres the range. The step is about 17 µV at tt, 9 µV at the slow corner and 23 µV at the fast corner, because the trim current follows the mode while the pair's g_m/I_D falls with temperature. The range at tt is ±1.1 mV, which does not cover the balance amplifier's own offset over the mismatch run (see the design history). The step exceeds 20 µV only at the fast corner, where the trim is never searched. The trim is found once at tt in fast mode at code 512 and then held (code 66).

## Standing current and loads

Each bus sinks a standing current of 16 units of nb (16 µA in fast mode, 4 µA in slow mode), so that neither cascode starves at codes 0 and 1023. The idle bus at code 0 carries about 3.5 pF (busp, loops testbench, all corners), so the idle cascode gives a time constant of 6.9 to 7.6 ns in fast mode, within the 10 ns DAC time constant. busn at code 1023 has the same switch capacitance, but the termination unit ties it to the ladder, so the testbench does not report it.

Each third of R_L is a res_high_po strip of W/L 2.85/21.00, R_ref's strip lengthened so that R_L = 3·R_ref/(1 − p) with the trim pool's share p = 1/64.92. The loops testbench reads R_L/R_ref = 3.0465 at tt and slow against 3/(1 − 1/64.92) = 3.0470. The standing current lowers dacp and dacn by a constant, which the summing nodes cancel. The lowest drain is 0.876 V at the slow corner in fast mode (code 0), which leaves the cascode 0.34 V of V_DS.

## Results

Schematic, balance trim held at code 66, the code found at tt in fast mode. The loops testbench (`signoff sim signoff/filadder.toml loops`) and dac_settle (`signoff sim signoff/filadder.toml dac_settle`) were run on this revision (24 kΩ zero resistor) at the slow and fast corners, and the loops testbench at tt on versions with 16 and 20 kΩ. Figures marked with another resistor come from versions that differ from this revision only in the zero resistor, which does not change the operating point, so their DC figures hold for this revision as well.

| Figure | tt | slow | fast |
|---|---|---|---|
| balance trim code found, fast mode, code 512 | 66 | 67 | 66 |
| bus_imbalance_uv, both modes | 6.8 (20 kΩ) | 20.0 | 9.2 |
| other_pm_min_deg | 55.7 (20 kΩ), 52.2 (16 kΩ) | 59.0 | 54.4 |
| worst loop | busn, code 1022, slow mode | busp, code 512, fast mode | busp, code 1023, fast mode |
| balance loop crossover, fast / slow mode | 60 / 28 kHz | | |
| dac_settle settle_ns (up / down), fast mode | not run | 135.1 ns (124.9 / 135.1), 24 kΩ | 137.5 ns (117.2 / 137.5), 16 kΩ |
| smallest tail V_DS, bus / balance amplifiers | 0.57 / 0.57 V | 0.313 / 0.318 V | 0.81 / 0.81 V |
| smallest push / pull / cascode V_DS, bus amplifiers | 0.208 / 0.170 / 0.226 V | 0.149 / 0.139 / 0.148 V | 0.267 / 0.206 / 0.303 V |
| supply current without the ladder, fast / slow mode | 119.8 / 33.6 µA | 84.5 / 19.1 µA | 154.3 / 55.1 µA |

dac_settle at the slow corner still misses its 100 ns limit, and other_pm_min_deg misses 55° at the fast corner by 0.6°. At tt the 24 kΩ version was checked only by scratch AC runs at the two slow-mode points that limit the 16 and 20 kΩ versions (59.0° and 59.7°). At the fast corner down_ns meets the 250 ns limit of the dac_return row. The supply current at tt rose by 14.7 µA in fast mode and 4.0 µA in slow mode over the previous revision (105.1 and 29.6 µA), for the cascode bias and the trim pairs. The idle busp time constant and the lowest drain voltages are set by the standing current and loads, which did not change.

## Design history

### Regulator too slow with a 4 µA standing current

The first regulator was a five-transistor amplifier with W/L 8/2 lvt loads, an 8 µA tail and a 0.5 pF gate capacitor, on a 4 µA standing current per bus. A full-scale current step of 80 µA into a 0.4 pF bus took 77 to 104 ns to settle to 0.3 mV on the drain (a transient of dac_output alone with an ideal current step). The mirror pole of the large loads sat near 30 MHz, and at 4 µA the bus pole held the loop crossover near 10 MHz, so the amplifier slewed the cascode gate through its 0.1 to 0.15 V change of Vgs and then recovered slowly. With the loads cut to W/L 2/1 and the crossover raised to 30 MHz, 4 µA of standing current left 37° of phase margin at the fast corner and code 0, and the falling step took 86 ns.

### Ladder disturbed through the bus dip

In the dac_settle testbench at the slow corner the full-scale step first settled in 97.7 ns, with a tail of about 30 ns time constant below 1 mV. The bus dips by about 50 mV while the cascode gate catches up, the ladder units lose current through their output conductance (6 %/V at L = 20 µm in this model), and bottom, which carries the gate-source capacitance of every unit (about 50 pF), recovers through the units' own transconductance. Doubling the amplifier tail with a W/L 16/1 pair and W/L 4/1 loads cut the dip to 33 mV, and dac_settle at the slow corner reported 65 ns.

### Cascode gate headroom

An lvt cascode of W/L 20/0.5 needs 1.53 V on its gate at 88 µA in the slow corner, within 90 mV of the 1.62 V supply and above what the amplifier's output can reach. W/L 60/0.5 brought the gate low enough.

### Idle bus below 55° of phase margin

With 2 µA of standing current per bus (0.5 µA in slow mode), the loops testbench gave 40.8°, 43.0° and 38.9° at tt, slow and fast for the busp loop at code 0 in fast mode, and 53.2° and 49.9° at tt and fast for busn at code 512. The current had been capped so that dacp stayed above 1.0 V at the slow corner, which is not a real limit, because the cascode needs only about 0.15 V across it and the summing nodes see only changes of dacp. At code 0 busp carries only its standing current, and with about 3.5 pF of bus its pole sat near the loop crossover. Raising the standing current to 8 units brought busp at code 0 to 54.4° at tt and 53.5° at fast, and left busn at code 512 at 54.8° and 51.5° (scratch runs of the loops circuit, fast mode), so the bus pole was not the whole cause. The 8 kΩ resistor in series with the gate capacitor then lifted every bus loop above 69° at the fast corner with 8 units. The standing current is 16 units because the idle bus needs it for a time constant under 10 ns.

### Balance offset depends on the mode and corner

The first balance amplifier was a single stage with a mirror load. Its diode node sat at 0.637 V in fast mode and 0.566 V in slow mode against about 0.600 V on its output, and with a gain of about 125 the input offset followed that difference. In the loops testbench at trim code 64 the imbalance was +0.28 to +0.31 mV in fast mode and −0.30 to −0.36 mV in slow mode at tt, +0.83 to +1.15 mV at the slow corner, and −0.43 to −1.25 mV at the fast corner. An NMOS mirror of L = 16 µm instead of 4 µm moved both offsets without narrowing the gap, and PMOS cascodes on vbus above the pair left the pair 85 mV of V_DS and widened the gap to 835 µV. The two-stage amplifier above brought the spread over both modes and all corners to 26 to 37 µV at code 64 (scratch runs of the loops circuit), and the held trim to at most 29 µV.

### Loops testbench without the reference divider

The refbuf_div sub-cell gained the s and rst_n ports, and the loops testbench still instantiated it with three, so every corner stopped with an ngspice error. The reference loop now sits on a second ladder under the complete dac_output cell, and the ladder of the bus loops is driven by the complete refbuf cell. The signoff tool includes a cell file only for a cell that the deck instantiates, so the broken refbuf parts alone would not be found. The second ladder doubles the run time, and it replaces the two-transistor stand-in that the closed_imbalance figures came from.

### Full-scale settling set by the balance loop

The dac_settle testbench at the slow corner reported 530 ns with the previous revision (565 ns with the first cut), and 418 ns at the fast corner. A waveform run of the same deck at the slow corner (settle_ns 519.8) showed the cause. busp − busn reached −60 mV 20 ns after the rising step and recovered within about 75 ns, but corr rose by 6.7 mV within 100 ns against the 3.1 mV that the new code needed. busp − busn was then +3.95 mV at 100 ns and decayed with the balance loop's time constant of about 200 ns (2.39 mV at 200 ns, 0.89 mV at 400 ns, 0.34 mV at 600 ns), with xp − xn still 10 mV from its final value at 100 ns. Two effects added up. The bus amplifiers had a gain of about 50, so busn moved by 1.45 mV and busp − corr by 1.5 mV of the opposite sign when the cascode gates moved by about 75 mV, and corr had to move by 3 mV at the pace of the balance loop on every full-scale step. The balance integrator also charged during the bus transient and overshot.

The busp amplifier now compares busp with busn, so it follows the common movement of busn within the bus loop's own settling. The balance amplifier acts through the trim pair, which lowers its loop bandwidth about 25-fold, so the charge it collects during the transient moves busp by a negligible amount. The cascoded mirrors cut the remaining code-dependent error of the busp amplifier, which the slow balance loop can no longer remove within a step.

### Bus loops below 55° with a 0.4 pF gate capacitor

Halving the gate capacitor to 0.4 pF with a 16 kΩ zero resistor and W/L 12/2 cascodes settled in 68 ns at the slow corner in a scratch transient, but the loops testbench gave bus loop margins as low as 16.9° at the fast corner (busp at code 1023, fast mode), 28.0° at tt and 39.1° at the slow corner. These runs were stopped before the last slow-mode codes. The long cascodes and the doubled crossover both cost phase. Cascodes of L = 0.5 µm and the 0.8 pF capacitor with a 16 kΩ resistor restored 61° at the fast corner in fast mode (scratch AC runs of the loops circuit, codes 0 and 1023).

### Slow-mode margin with a 16 kΩ zero

With the 16 kΩ zero the loops testbench at tt gave 52.2° for busn at code 1022 and 54.3° for busp at code 0, both in slow mode, whose crossover (3 to 6 MHz) sits well below a 12 MHz zero. dac_settle gave 131.6 ns at the slow corner (up 100.6 ns, down 131.6 ns) and down_ns 137.5 at the fast corner with that version. A 24 kΩ resistor moves the zero to about 8 MHz and gave 59.0° and 59.7° at those two points (scratch AC runs of the loops circuit, tt, slow mode). The loops testbench then gave 59.0° at the slow corner but 54.4° at the fast corner (busp at code 1023, fast mode), because the larger resistor also raises the crossover there, and dac_settle gave 135.1 ns at the slow corner. A 20 kΩ resistor gave 55.7° at tt but 51.8° at the fast corner (busn, code 1022, slow mode) in the loops testbench, so this revision keeps 24 kΩ, whose 54.4° at the fast corner is the closest to the limit.

### Settling attempts

Scratch transients of dac_output with the schematic ladder, refbuf and bias, the ladder gates stepped by ideal sources and 0.7 pF on each drain, measured dacp − dacn to 0.5 LSB. This testbench gave 568 ns at the slow corner for the previous revision, against 530 ns from dac_settle, and it rates the down step more harshly than dac_settle does.

| Version | Slow corner, up / down | Note |
|---|---|---|
| previous revision | 568 / 326 ns | tt 507 / 280 ns |
| busp amplifier on busn, trim pair W/L 1/10 | 139 / 92 ns | code-dependent error of 1.4 mV left at code 1023 |
| same, trim pair W/L 1/4 | 339 / 92 ns | trim pair too strong, balance loop fast again |
| cascoded output devices only | 382 / 448 ns | 19 mV systematic offset, corr at the supply |
| wide-swing cascodes, L = 0.5 µm | 125 to 136 / 87 to 91 ns | three cascode bias choices |
| wide-swing cascodes, L = 1 and 2 µm | 125 / 89, 120 / 88 ns | |
| 0.4 pF and 16 kΩ on the busp amplifier only | 107 / 130 ns | |
| 0.4 pF and 16 kΩ on both, L = 2 µm | 67 / 63 ns | tt 89 / 70 ns, fast 80 / 85 ns, margins as low as 16.9° |
| 0.8 pF and 16 kΩ, L = 0.5 µm | 56 / 151 ns | tt 75 / 119 ns, fast 69 / 86 ns, dac_settle 131.6 ns at the slow corner |
| 0.6 pF and 16 kΩ | 66 / 108 ns | 50° at the fast corner |
| 0.72 pF and 14 kΩ | 70 / 111 ns | |
| 0.8 pF and 20 kΩ | 96 / 166 ns | |
| 0.8 pF and 24 kΩ (this revision) | 119 / 178 ns | dac_settle 135.1 ns at the slow corner |

The down step of the versions with a large zero resistor is set by the common level of the buses and bottom, which recover with a tail of about 30 to 40 ns after the bus transient, because the doublet of the gate zero is slow. Its current reaches the drains through whichever cascode carries the ladder current.

### Phase margin against settling, 1.2 pF and 16 kΩ

The crossings runs of this revision (doc/crossings.md) gave other_loops_pm of 42.6° at ff_passives_high, set by the busn loop at code 1023 in fast mode, which crossed at 34 MHz. The high resistors raise the gain above the zero, and with the cascode gate's own capacitance the zero resistor places a pole near the crossover. A retune to a 1.2 pF gate capacitor with a 16 kΩ zero resistor, with the balance trim reference lengthened to 17.5 µm (about 1/70 of pb), was run on the schematic in a scratch copy that was not committed. It gave other_loops_pm of 62.4°, 66.5° and 58.8° at tt, slow and fast and 70.1° at ff_passives_high, a balance trim step of 14.6 µV at tt and 19.4 µV at ff_passives_high, and a trim range of about ±0.93 mV at tt (64 steps of 14.6 µV). dac_settle rose to 190.9 ns at the slow corner and was 133.6 ns at the fast corner. The retune is not taken yet, because it trades 56 ns of settling at the slow corner and the trim range for the phase margin, and the conversion benches have not been run on it.

### W/L 12/6 units and the hold with the top input

With the ladder's units at W/L 12/6 the switch gates carry 2.25 times the channel charge of the 8/4 units, and the drawn ladder puts about 16 pF on the bottom and mid nodes. dac_settle now also converts the top input (0.99 vref), so the hold pulls dacp below busn at code 0 before the first trial. `signoff sim signoff/filadder.toml dac_settle` on commit b8224c2 (extracted ladder, every other block a schematic) gave:

| Figure | slow | fast |
|---|---|---|
| up_ns | 124.6 | 122.2 |
| down_ns | 237.1 | 156.6 |
| hold_dacp_min_v | 0.450 | 0.477 |
| hold_bus_dip_mv | 16.7 | 24.8 |
| msb_imbalance_uv | -4276 | -1534 |

The return to code 0 is now the slower step, and busp - busn is millivolts at the MSB strobe, 83 ns after the trial. Scratch runs of the slow corner on the extracted ladder traced the mechanism. The slow fall of `drv_skew` keeps the old switch on for 12 to 20 ns, the channel charge of the switches that turn on kicks the idle bus up by 100 to 230 mV, the regulator winds up against it and unwinds with a time constant of 20 to 30 ns, and the ladder's capacitance then recharges through the cascode. Those scratch runs needed an initialisation file with `set ngbehavior=hsa`, because the same deck without it gave 227.7 ns where signoff's run gave 171.1 ns.

### Two-stage bus amplifier, not kept

A branch of an earlier session replaced the output of each bus amplifier with a second stage: an lvt pair with an 8 uA tail into a folded cascode with a cascoded mirror, then a PMOS common-source stage of 24 uA, with a 0.58 pF Miller capacitor and a zero resistor switched longer in slow mode. The balance integrator was gated by `balance_en` with a follower that parked its input. On the schematic the loops bench gave a bus gain of 86.7, 83.6 and 82.4 dB and a smallest margin of 65.7, 63.3 and 58.1 deg at tt, slow and fast, and dac_output drew 185.5 and 49.1 uA in fast and slow mode at tt against 119.8 and 33.6 uA. On the extracted ladder dac_settle at slow gave 171.1 ns for the up step and 154.1 ns for the return, with a hold dip of 2.19 mV and 56.9 uV of bus imbalance at the MSB strobe, and dac_balance gave 2209 uV at tt and 2658 uV at slow. The gain closed the static error but not the transient one, which the switch charge and the ladder's capacitance set, so the branch was not kept, and its commits were lost with it.

### Balance integrator gated by balance_en, not kept

A branch of this revision put a switch (nfet W/L 1/0.15, with a half-width dummy on the held side) between the balance amplifier's first stage and the node that carries the second stage's gate and the Miller network, closed while `balance_en` is high, and a second switch (0.5/0.15) that parks the first stage's output on the diode node while it is low. The loops bench, with `balance_en` high, gave the same balance margins (88.6 to 89.3 deg), crossovers, trim codes and other_loops_pm within 0.02 deg. Opening and closing the switches moved corr by 29 to 71 uV, about 2 uV at busp. `signoff sim signoff/filadder.toml dac_balance --corner tt` (extracted ladder) gave:

| Figure | continuous integrator (commit 19fbe21) | gated integrator |
|---|---|---|
| bus_imbalance_max_uv | 1298.5 | 7506.5 |
| bus_imbalance_fast_uv | 1298.5 | 2002.4 |
| bus_imbalance_slow_uv | 337.3 | 7506.5 |
| msb_settle_error_lsb | 3.47 | 3.21 |

Two faults made it worse. The second stage's gate needs 71 mV less at a quarter of the current, so when `slow` rises with the integrator held, the charge on the Miller capacitor carries corr down by 82 mV, and each 333 ns window of slow mode removes only about 4.5 % of that step. Every change of speed does the same. In fast mode busp - busn is still -0.5 to -1.2 mV in the balance window at code 0, because the bus regulators have not settled, so the gated loop integrates a dynamic error too, which the free-running integrator had partly cancelled. With `slow` high from the start the gated loop held code 0 within 19 uV, while steady codes stood at -350 to -740 uV, the code-dependent error of the busp amplifier. The gate needs `balance_en` held high for a few loop time constants after each change of `slow`, or a second-stage gate level that does not depend on the mode, and bus regulators that settle within the track, so it was not kept.

### Balance trim range over the mismatch run

DC operating points of the DAC chain as the top level wires it (bias, refbuf, dac_driver, the extracted m2m_ladder and dac_output), with mismatch in every device over ten samples, were run outside the project's benches and are not committed. For each sample the balance code that nulls busp − busn at code 512 in fast mode and the bit trims were found at tt and held at slow and fast, and the DNL was read at the major carries and the first four codes.

At balance code 64, busp − busn spread from −2.9 to +2.5 mV over the ten samples, which is the balance amplifier's own offset, against a trim range of about ±1.06 mV. In seven samples busp − busn kept its sign from code 0 to code 127. The ladder DNL after trim was then 2.85, 4.43 and 1.76 LSB at tt, slow and fast. In the three samples whose balance code lay inside the range it was 0.08 LSB at tt but 0.76 LSB at slow and 0.61 LSB at fast, because the held trim and the amplifier's offset move apart with the corner. In the worst sample at tt the loop left −1.87 mV between the buses and 2.85 LSB of DNL. With the balance amplifier's output held so that busp − busn was nulled at code 512, and the bit trims found again, the DNL was 0.31 LSB, so the miss is the bus imbalance and not the ladder. The ladder_dnl row therefore holds only for the ladder between ideal buses, and the balance trim needs a wider range, or the balance amplifier a smaller offset, before the chain meets it.

### Bus regulator noise at dacp − dacn

The model bench takes the DAC chain's noise from .noise runs of the chain as the top level wires it (see model_bench.md). Those runs put 3.40, 3.56 and 3.82 mV rms of input-referred noise on each decision at tt, slow and fast, and the model then gives 43.44, 43.20 and 42.68 dB against the 56 dB of model_sndr (sign-off run of `.ci/run` at commit 20a5b64, the circuits unchanged).

A .noise run of the chain at tt, code 512, 100 Hz to 1 GHz, gave 3.55 mV rms at dacp − dacn. Of its power 60 % comes from the busn amplifier and 38 % from the busp amplifier, mostly the thermal noise of their diode loads, then the mirror devices and the input pair. The ladder, the cascodes and the balance amplifier give under 1 % each. An AC source in series with each amplifier's reference input showed how the noise reaches the output:

| Source | 1 MHz | 10 MHz | 30 MHz | 100 MHz |
|---|---|---|---|---|
| busn amplifier, dacp − dacn per volt | 0.84 | 6.05 | 5.42 | 2.21 |
| busp amplifier, dacp − dacn per volt | 2.17 | 1.91 | 2.59 | 2.79 |

The busn amplifier moves both buses together, because the busp loop follows busn. The ladder's gate-channel capacitance then draws a displacement current that the code splits unequally between the buses, about 17.5 pF of differential capacitance at code 512. The busp amplifier moves busp − busn itself, which drives current through the ladder's own conductance (about 285 µS at code 512, so 2.17 V/V through R_L). Both amplifiers impress their noise up to about 100 MHz, because the 24 kΩ zero resistor holds their loop gain near 2.7 above the zero. The hold takes the noise at code 0 without the preamplifier's pole, so the hold sample weighs more than the strobe.

Run on fast draw 1 of the same model bench, with only noise_dac changed, the model gave 55.81 dB at 0.5 mV and 54.21 dB at 0.7 mV, so on that draw the row needs noise_dac near 0.48 mV at the fast corner, eight times less than now. The thermal noise density of an amplifier at a given loop bandwidth falls only with the square root of its current. Three changes were tried in scratch copies and not kept. The model bench ran at the fast corner on each, and loops and dac_settle at the fast corner where the table says so.

| Attempt | noise_dac | model_sndr | Other rows at fast |
|---|---|---|---|
| none, this revision | 3822 µV | 42.68 dB | other_loops_pm 57.1°, dac_return 156.6 ns |
| bus amplifiers with twice the tail and pair, nfet_01v8_lvt loads of W/L 2/4 and a 1.5 to 1 output mirror | 2303 µV | 46.43 dB | other_loops_pm 43.0°, dac_return 144.8 ns, dac_output 163.4 / 58.1 µA in fast / slow mode |
| 0.8 pF MIM from each cascode drain to vdd, R_L C near 10 ns | 2869 µV | 44.78 dB | dac_return 162.3 ns |
| bus amplifiers with three times the tail, lvt loads of W/L 2/8 and a 1 to 1 mirror, 1.2 pF on each drain, summing-node reset switches of W/L 0.42/1 | 1375 µV | 50.08 dB | dac_return 313.2 ns, balance loop without a crossing in fast mode, bus loops down to 29.5° in slow mode, dac_output 175.9 µA |

The best attempt is six dB short, and it breaks other_loops_pm and dac_return, which are met. The regulators must hold the buses through an 80 µA code step within about 20 ns, and whatever noise they have is impressed on the ladder over that band, where the ladder's capacitance and conductance turn it into current through R_L. Neither changes without a new ladder. The next section shows that no quieter regulator closes the gap.

### What the rest of the chain leaves

To see how far sizing can go, the two .noise runs of the model bench were repeated outside the project's benches, with the circuits of commit 24d185e, the same decks and grid (20 points a decade, 1 kHz to 1 GHz), and ngspice's per-device noise output. Each device's spectra were then weighted as the bench weighs the total (`sampled_noise`, the corner's tau_preamp). The sums reproduce the bench's noise_dac to the microvolt (3395, 3558 and 3822 µV at tt, slow and fast). Noise sources are independent, so a group's share is its own weighted power.

| Group | tt | slow | fast |
|---|---|---|---|
| busn amplifier | 3163 µV | 3388 µV | 3553 µV |
| busp amplifier | 1164 µV | 1003 µV | 1329 µV |
| the two input pairs alone | 1296 µV | 1357 µV | 1486 µV |
| everything but the two bus amplifiers | 418 µV | 433 µV | 464 µV |

At the fast corner the busn amplifier's diode loads give 50 % of the power, its output mirror 21 % and its input pair 13 %. The pair runs at a gm/Id of 13.8 there, and each diode load has about the pair's gm.

The rest of the chain is the cascodes and standing-current sinks (272 and 215 µV for the busn and busp sides), the reference buffer (119 µV and 74 µV for its sink), the summing-node reset switches (95 and 83 µV), the source resistor, the balance amplifier, the bias and the ladder. The model was then run on the parameter files of `signoff sim signoff/filadder.toml model` runs at each corner, made in a scratch copy of commit a8fbf5e with the model bench of commit 80bc9a5, which gave the sign-off run's figures to the last digit (43.44, 43.20 and 42.68 dB). Only noise_dac was replaced by that remainder, as if both bus amplifiers were noiseless. Over the ten draws it gave 56.41 to 56.68 dB at tt, 56.25 to 56.63 dB at slow and 55.84 to 56.17 dB at fast, so the worst corner still misses 56 dB.

No sizing or operating point of the bus amplifiers can therefore meet model_sndr. Even noiseless amplifiers leave the worst draw 0.16 dB short at the fast corner. Amplifiers whose whole noise were that of their input pairs would still give about 1.5 mV. The row needs a change of the plan, in the way the DAC output takes the ladder's current or in how the noise budget is shared. That change is reviewed before it is built. model_sndr stays open with its best figure, 50.08 dB at the fast corner from the third attempt above.
