# dac_output design notes

## Regulator too slow with a 4 µA standing current

The first regulator was a five-transistor amplifier with W/L 8/2 lvt loads, an 8 µA tail and a 0.5 pF gate capacitor, on a 4 µA standing current per bus. A full-scale current step of 80 µA into a 0.4 pF bus took 77 to 104 ns to settle to 0.3 mV on the drain (a transient of dac_output alone with an ideal current step). The mirror pole of the large loads sat near 30 MHz, and at 4 µA the bus pole (cascode gm over the bus capacitance) held the loop crossover near 10 MHz, so the amplifier slewed the cascode gate through its 0.1 to 0.15 V change of Vgs and then recovered slowly. With the loads cut to W/L 2/1 and the crossover raised to 30 MHz, 4 µA of standing current left 37° of phase margin at the fast corner and code 0, and the falling step took 86 ns. The standing current is therefore 12 µA per bus. Its constant drop on R_L cancels at the summing nodes as the 4 µA did.

## Ladder disturbed through the bus dip

In the dac_settle bench at the slow corner the full-scale step first settled in 97.7 ns, with a tail of about 30 ns time constant below 1 mV. The tail was not in the regulator. The bus dips by about 50 mV while the cascode gate catches up, the ladder units lose current through their output conductance (6 %/V at L = 20 µm in this model), and bottom, which carries the gate-source capacitance of every unit (about 50 pF), recovers through the units' own transconductance. A fixed ideal vg gave the same 97 ns, so the bias block is not the cause. Doubling the amplifier tail to 16 µA with a W/L 16/1 pair, W/L 4/1 loads and a 0.45 pF gate capacitor cut the dip to 33 mV and the tail error at 80 ns from 0.50 to 0.32 mV, and dac_settle at the slow corner now reports 65 ns.

## Cascode gate headroom

An lvt cascode of W/L 20/0.5 needs 1.53 V on its gate at 88 µA in the slow corner, within 90 mV of the 1.62 V supply and above what the amplifier's output can reach. At W/L 60/0.5 the gate sits at about 1.46 V there.
