# dac_output design notes

dac_output holds both ladder buses at one potential and turns the two bus currents into the voltages dacp and dacn on the load resistors R_L. The busn amplifier holds busn at vbus through an nfet_01v8_lvt cascode whose drain is dacp. The busp amplifier holds busp at a correction node, corr, through the other cascode, whose drain is dacn. A two-stage balance amplifier senses busp − busn directly and integrates it onto corr, so the two buses agree to within the balance amplifier's own offset, whatever the offsets of the two bus amplifiers. A static trim removes that offset.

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

Each bus amplifier is a symmetrical OTA with a pfet_01v8_lvt pair in weak inversion (4 µA tail) and a threefold output mirror for slew. The output drives the cascode gate directly and a 0.8 pF MIM capacitor through an 8 kΩ res_high_po resistor. The capacitor sets the dominant pole, and the resistor adds a zero near 25 MHz, which returns the phase that the mirror poles and the bus pole take near the 10 to 20 MHz crossover. The cascodes are nfet_01v8_lvt of W/L 60/0.5, wide enough that the amplifier's output PMOS keeps at least 0.38 V at the slow corner.

## Balance amplifier

The first stage is a pfet_01v8_lvt pair of W/L 40/4 in weak inversion on a 2 µA tail, loaded by an NMOS mirror of W/L 4/4. The busp device drives the mirror diode and the busn device the first-stage output. The second stage is an NMOS common-source device made of eight units of the mirror diode, fed with eight times the diode current from pb, so the first-stage output rests at the diode voltage in both modes and at every corner. That removes the systematic offset of the first cut, in which the output of a single stage had to sit at corr (about vbus) while its diode sat at the NMOS Vgs.

A 4 pF Miller capacitor from corr to the first-stage output sets an integrator with about 1 MHz of loop bandwidth in fast mode. A 4 kΩ resistor in series with it, about 1/g_m of the second stage in fast mode, removes the right half-plane zero. The DC gain of the two stages leaves a few microvolts at the input for the whole movement of corr with mode, corner and code.

The balance trim steers binary-weighted currents of 1/60 of pb, built from fingers of one unit device, to either the mirror diode or the first-stage output. A fixed unit on the first-stage output centres the range. The step is about 17 µV at tt, 9 µV at the slow corner and 23 µV at the fast corner, because the trim current follows the mode while the pair's g_m/I_D falls with temperature. The range at tt is ±1.1 mV. The step exceeds 20 µV only at the fast corner, where the trim is never searched. The trim is found once at tt in fast mode at code 512 and then held.

## Standing current and loads

Each bus sinks a standing current of 16 units of nb (16 µA in fast mode, 4 µA in slow mode), so that neither cascode starves at codes 0 and 1023. The idle bus at code 0 carries about 3.5 pF (busp, loops testbench, all corners), so the idle cascode gives a time constant of 6.9 to 7.6 ns in fast mode, within the 10 ns DAC time constant. busn at code 1023 has the same switch capacitance, but the termination unit ties it to the ladder, so the testbench does not report it.

Each third of R_L is a res_high_po strip of W/L 2.85/21.00, R_ref's strip lengthened so that R_L = 3·R_ref/(1 − p) with the trim pool's share p = 1/64.92. The loops testbench reads R_L/R_ref = 3.0465 at tt and slow against 3/(1 − 1/64.92) = 3.0470. The standing current lowers dacp and dacn by a constant, which the summing nodes cancel. The lowest drain is 0.876 V at the slow corner in fast mode (code 0), which leaves the cascode 0.34 V of V_DS.

## Results

Schematic, loops testbench (`signoff sim signoff/filadder.toml loops`), balance trim held at code 65, the code found at tt in fast mode.

| Figure | tt | slow | fast |
|---|---|---|---|
| balance trim code found, fast mode, code 512 | 65 | 67 | 65 |
| balance trim step near that code | 17.2 µV | 8.9 µV | 22.6 µV |
| largest \|busp − busn\|, fast mode | 8.3 µV | 17.4 µV | 8.6 µV |
| largest \|busp − busn\|, slow mode | 13.9 µV | 29.1 µV | 9.5 µV |
| bus_imbalance_uv, both modes | 13.9 | 29.1 | 9.5 |
| worst busn loop phase margin, fast / slow mode | 79.6° / 77.6° | 85.2° / 82.7° | 73.9° / 71.7° |
| worst busp loop phase margin, fast / slow mode | 86.5° / 69.5° | 89.0° / 73.4° | 81.9° / 66.2° |
| worst balance loop phase margin, fast / slow mode | 81.0° / 78.1° | 82.0° / 79.1° | 79.6° / 77.0° |
| other_pm_min_deg | 69.5° | 73.4° | 66.2° |
| idle busp capacitance at code 0 | 3.49 pF | 3.53 pF | 3.46 pF |
| idle busp time constant, fast / slow mode | 7.1 / 22.3 ns | 7.6 / 23.0 ns | 6.9 / 19.9 ns |
| lowest dacp or dacn, fast / slow mode | 1.037 / 1.155 V | 0.876 / 0.980 V | 1.211 / 1.329 V |
| smallest tail V_DS, bus / balance amplifiers | 0.572 / 0.574 V | 0.315 / 0.322 V | 0.816 / 0.811 V |
| smallest output V_DS, bus / balance amplifiers | 0.547 / 0.598 V | 0.383 / 0.538 V | 0.700 / 0.659 V |
| supply current without the ladder, fast / slow mode | 105.1 / 29.6 µA | 75.0 / 16.2 µA | 135.9 / 49.6 µA |

The worst bus loop is busn at code 512 and busp at code 0 or 1, the worst balance loop is at code 1. The imbalance figures cover codes 0, 1, 512, 1022 and 1023, and the dac_output instance on the testbench's second ladder at code 512. The idle time constant in slow mode, with a quarter of the current, is about three times longer, against a conversion step four times longer. The supply current at tt in fast mode is 105 µA against the plan's 48 µA for the bus and balance amplifiers and the standing currents, and against 57.5 µA for the first cut. The larger standing currents and the 8 µA second stage of the balance amplifier make up the increase. The loops testbench took 597 s at tt, 598 s at slow and 582 s at fast, with the three corners running in parallel on a shared machine.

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

### Full-scale settling is open

The dac_settle testbench misses its 100 ns limit by a wide margin, with the first cut as well as with this revision: 565 ns at the slow corner for the first cut, and 530 ns at slow and 418 ns at fast for this revision (the rising step is the slower one in each run). The settle time matches about 3.4 time constants of the 1 MHz balance loop. The likely cause is that busn follows each step at the speed of its own loop, while busp follows busn only through corr, so the buses differ by the bus amplifiers' few millivolts of code-dependent input error until the balance loop has moved corr. This has not been confirmed with waveforms. A faster path from busn to the busp amplifier, with the balance loop correcting only the offset, is the next candidate.
