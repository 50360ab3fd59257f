# dac_output design notes

## Regulator too slow with a 4 µA standing current

The first regulator was a five-transistor amplifier with W/L 8/2 lvt loads, an 8 µA tail and a 0.5 pF gate capacitor, on a 4 µA standing current per bus. A full-scale current step of 80 µA into a 0.4 pF bus took 77 to 104 ns to settle to 0.3 mV on the drain (a transient of dac_output alone with an ideal current step). The mirror pole of the large loads sat near 30 MHz, and at 4 µA the bus pole (cascode gm over the bus capacitance) held the loop crossover near 10 MHz, so the amplifier slewed the cascode gate through its 0.1 to 0.15 V change of Vgs and then recovered slowly. With the loads cut to W/L 2/1 and the crossover raised to 30 MHz, 4 µA of standing current left 37° of phase margin at the fast corner and code 0, and the falling step took 86 ns. The standing current is therefore 12 µA per bus. Its constant drop on R_L cancels at the summing nodes as the 4 µA did.

## Ladder disturbed through the bus dip

In the dac_settle bench at the slow corner the full-scale step first settled in 97.7 ns, with a tail of about 30 ns time constant below 1 mV. The tail was not in the regulator. The bus dips by about 50 mV while the cascode gate catches up, the ladder units lose current through their output conductance (6 %/V at L = 20 µm in this model), and bottom, which carries the gate-source capacitance of every unit (about 50 pF), recovers through the units' own transconductance. A fixed ideal vg gave the same 97 ns, so the bias block is not the cause. Doubling the amplifier tail to 16 µA with a W/L 16/1 pair, W/L 4/1 loads and a 0.45 pF gate capacitor cut the dip to 33 mV and the tail error at 80 ns from 0.50 to 0.32 mV, and dac_settle at the slow corner now reports 65 ns.

## Cascode gate headroom

An lvt cascode of W/L 20/0.5 needs 1.53 V on its gate at 88 µA in the slow corner, within 90 mV of the 1.62 V supply and above what the amplifier's output can reach. At W/L 60/0.5 the gate sits at about 1.46 V there.

## Balance loop

The output stage now holds busn at vbus and busp at busn. The busn amplifier drives its cascode gate directly. The busp amplifier regulates busp to a correction node, corr, which the balance amplifier integrates from busp − busn on a 4 pF capacitor. The busp loop therefore carries the fast steps, and the balance loop, at about 1 MHz, removes the difference between the two bus amplifiers. Both bus amplifiers are symmetrical OTAs with pfet_01v8_lvt pairs in weak inversion and a threefold output mirror for slew. The cascodes are nfet_01v8_lvt, W/L 60/0.5.

| Port | Function |
|---|---|
| busp, busn | ladder buses, held at vbus |
| dacp, dacn | drains of the busn and busp cascodes on R_L |
| vbus | bus reference from bias, gates only |
| bal6..bal0 | static balance trim, binary, code 64 nominal |
| slow | high in slow mode, cuts every amplifier and standing current fourfold |
| ib | 2.5 µA sunk by bias's ib_out |
| vdd, vss | supply |

The mode is switched at one point. The nb rail carries 1 µA in fast mode and 0.25 µA in slow mode, and every NMOS and PMOS source in the cell mirrors from it, so the tails, the standing currents and the trim currents follow together.

The balance trim sinks binary-weighted currents, built from fingers of one unit device, from either the balance amplifier's diode node or its output. A fixed unit on the output puts the balance point at code 64. In the loops testbench at tt the step is about 17 µV at code 512.

The standing current is 2 µA per bus in fast mode and 0.5 µA in slow mode. It is bounded from above by dacp ≥ 1.0 V at the slow corner, where R_L carries 0.605 V of ladder and trim-pool current and leaves 15 mV for the standing current.

Each third of R_L is R_ref's strip lengthened to l = 21.00 µm. The loops testbench reads R_L/R_ref = 3.0465 at tt and slow against 3/(1 − 1/64.92) = 3.0470.

## Idle bus below 55° of phase margin

The loops testbench gives 40.8°, 43.0° and 38.9° at tt, slow and fast for the busp loop at code 0 in fast mode. The busn loop at code 512 also misses at tt (53.2°) and fast (49.9°), while the balance loop stays at 78° or more and the reference buffer at 69° or more. At code 0 busp carries only its 2 µA standing current, so its pole (cascode gm over about 0.4 pF of bus) sits near the loop crossover. A first run at tt with a 0.29 pF gate capacitor gave 41° on the same loop and 48° on busn at code 512. Raising the gate capacitor to 0.8 pF moved busn at code 512 to 57° at slow, and left the idle busp loop short. More standing current would raise the idle pole, but dacp at code 0 is already 0.998 V at slow, so the standing current cannot grow without a lower drop elsewhere. This row is open.

## Balance offset depends on the mode and corner

The balance amplifier's systematic offset differs between the modes. A scratch operating-point run at tt, code 512, gave +294 µV in fast mode and −337 µV in slow mode at balance code 64. The diode node of the balance amplifier sits at 0.637 V in fast mode and 0.566 V in slow mode, against 0.600 V on its output, and the offset follows that difference. Lengthening the NMOS mirror from L = 4 to L = 16 µm moved both offsets (+842 and +226 µV) without narrowing the gap. PMOS cascodes on vbus above the pair left the pair 85 mV of V_DS and widened the gap to 835 µV, so they were removed. In the loops testbench at code 64 the imbalance is +0.28 to +0.31 mV (fast mode) and −0.30 to −0.36 mV (slow mode) at tt, +0.83 to +1.15 mV at slow, and −0.43 to −1.25 mV at fast. One static trim cannot hold the buses within 0.1 mV in both modes and all corners, so this is open. A cascoded NMOS load that holds the diode and output nodes at one voltage is the next candidate.
