# dac_driver design notes

dac_driver turns the ten code lines and the 24 trim bits into the gate levels of the ladder's switch units. Each main bit has two inverters that give the true and complementary signals, and two gate drivers (`drv_skew`), one for the busp switch (gp) and one for the busn switch (gn). A trim branch follows its bit, or the bit's complement, through an AOI gate. Every gate swings between vss and vdd, the rail of the static gates. The gate drivers rise fast and fall slowly (NMOS of W/L 0.42/1), so that gp and gn are never low together.

## Charge-cancelling capacitors, not kept

Commit 7fad6f0 coupled each gate to the opposite bus through a MIM capacitor and matched the drivers' edges. It brought dac_settle at the slow corner from 233 to 152 ns on the bench that converted an input of vref/2. Merged with the present dac_settle (input 0.99 vref), `signoff sim signoff/filadder.toml dac_settle` gave 166.8 ns at slow and 127.8 ns at fast, against 237.1 and 156.6 ns without the capacitors. The capacitors add about 1.9 pF to each bus, and with them placed in the loops bench from the ideal gate sources to the buses, other_loops_pm fell from 57.1 to 52.7 deg at the fast corner (busn loop, code 1022, slow mode), below its 55 deg row, which had been met. The merge was therefore reverted (commits 88d8738, f8effae and 196df26). The bus loops need more margin, or the capacitors a smaller share of the bus, before the cancellation can be taken. The record of that revision follows as it was written for it.

### The reverted revision

dac_driver turns the ten code lines and the 24 trim bits into the gate levels of the ladder's switch units. Each main bit has two inverters that give the true and complementary signals (db, dd), and two gate drivers, one for the busp switch (gp) and one for the busn switch (gn). A trim branch follows its bit, or the bit's complement, through an AOI gate. Every gate swings between vss and vdd, the rail of the static gates.

| Port | Function |
|---|---|
| vdd, vss | supply, vdd also ties the static ladder gates |
| busp, busn | ladder buses, for the cancelling capacitors only |
| d9..d0 | code from the logic |
| t9_0..t6_3 | held trim codes of bits 9 to 6 |
| gp9..gp0, gn9..gn0 | main switch gates |
| tp9_0..tn6_3 | trim switch gates |

#### Gate edges and charge cancellation

When a leg changes bus, the switch that turns on draws its channel charge partly from its bus and lifts it, and the switch that turns off returns its charge and lets the other bus down. Each gate is therefore coupled to the opposite bus through a MIM capacitor. The gate falling on one side pulls down the bus that the other side's switch lifts, and the rising gate lifts the bus that the other switch lets down. A main gate has a capacitor of 8.4 × 8.4 µm (146 fF nominal, 167 fF at the high capacitance corner). A trim switch has 1/9 of the main unit's area, so its capacitor is 2.8 × 2.8 µm (17 fF nominal).

The cancellation only works when both edges carry their charge at the same time, so the gate drivers have matched edges. The gate driver is a PMOS of W/L 2/0.15 with an NMOS of W/L 0.5/0.15. At the slow corner both edges of a main gate take about 5 ns from 10 to 90 %, and the falling gate of a leg crosses 1.2 V 0.7 to 1.2 ns before the rising one, so both switches of a leg are off for about 1 ns (waveform run of dac_settle with 8.5 µm capacitors). The AOI gates of the trim branches have NMOS devices of W/L 0.5/0.15 and switch in about 1.3 ns.

The capacitors load each bus with ten main capacitors and 24 trim capacitors, about 1.9 pF in all, to ground through the drivers. The loops testbench drives the ladder gates from ideal sources without dac_driver, so it places the same capacitors from those gate nodes to the buses.

#### Results

Every run is dac_settle in fast mode on the extracted ladder, with the other blocks on their schematics, on commit 7fad6f0 and its parent, whose dac_settle still converted an input of vref/2 with the balance integrator always on.

| Version | Corner | up_ns | down_ns | settle_ns | Run |
|---|---|---|---|---|---|
| previous revision (fast rise, slow fall, no capacitors) | slow | 123.19 | 233.11 | 233.11 | `signoff sim` |
| this revision | slow | 152.29 | 138.79 | 152.29 | `signoff sim` |
| this revision | fast | 106.30 | 126.00 | 126.00 | `signoff sim` |

dac_settle still misses its 100 ns limit at the slow corner, now on the step to code 1023. The dac_return row (down_ns at the fast corner, at most 250 ns) is met. The previous revision was not run at the fast corner in this series. The dac_balance testbench, whose bus balance depends on the driver's edges, and the converter benches were not rerun with this revision.

#### Design history

##### Slow fall of the gates and the ladder's return of charge

The previous driver had a fast rise and a slow fall (NMOS of W/L 0.42/1), so that gp and gn were never low together. dac_settle read 233.11 ns at the slow corner, limited by the return to code 0 (up_ns 123.19). A waveform run of the same deck showed the switch turning on lifting its bus by about 0.2 V within 3 ns, while the old switch stayed on for 12 to 16 ns. The bus excursions charge the ladder, which is held at its bottom by a current source, so the charge returns through the cascodes with the ladder's own time constant of about 28 ns. After the down step the error was −83 LSB at 60 ns, −20 LSB at 100 ns and −1.0 LSB at 200 ns. The fix is the pair of cancelling capacitors with matched gate edges.

##### Settling attempts

The attempts below were scratch copies of the signoff run folder of the first attempt with their cells.spice edited, run with the run folder's own ngspice settings. The copies of the previous revision and of the first attempt gave exactly the signoff figures. The side of the MIM capacitor is given for the main gates, the trim capacitors were 1/3 of it.

| Gate drivers | Capacitor side | Slow corner, up / down |
|---|---|---|
| previous revision, slow fall | none | 123.19 / 233.11 ns |
| previous revision, slow fall | 7 µm | 133.39 / 214.77 ns (`signoff sim`) |
| main NMOS W/L 1/0.15, AOI unchanged | 7 µm | 137.69 / 210.61 ns |
| main NMOS W/L 1/0.15, AOI NMOS W/L 2/0.15 | 7 µm | 175.91 / 206.41 ns |
| main NMOS W/L 0.42/0.3, AOI NMOS W/L 0.42/0.15 | 7 µm | 150.39 / 204.61 ns |
| main NMOS W/L 0.42/0.5, AOI NMOS W/L 0.42/0.25 | 7 µm | 106.49 / 207.41 ns |
| main NMOS W/L 0.42/0.3, AOI NMOS W/L 0.42/0.15 | 5 µm | 107.19 / 218.51 ns |
| main NMOS W/L 0.42/0.5, AOI NMOS W/L 0.42/0.25 | 8.5 µm | 167.51 / 199.81 ns |
| matched, NMOS W/L 0.5/0.15 | 7 µm | 133.00 / 204.21 ns |
| matched | 7.5 µm | 79.54 / 198.91 ns |
| matched | 8 µm | 107.09 / 185.51 ns |
| matched | 8.25 µm | 135.29 / 166.09 ns |
| matched | 8.4 µm (this revision) | 152.29 / 138.79 ns |
| matched | 8.5 µm | 161.39 / 113.89 ns (`signoff sim` 161.38 / 113.89 ns) |
| matched | 8.5 µm to busp, 7.5 µm to busn | 158.89 / 119.19 ns |

With the slow fall, the capacitors turned the kick into a common disturbance of both buses, because the rising gates lift both buses at once and the falling gates pull them down 10 to 15 ns later. Fast symmetric drivers with an NMOS of W/L 1/0.15 fall faster than the PMOS rises at the slow corner, so both switches of a leg were off for about 1.5 ns and both buses fell by up to 0.3 V. The matched drivers removed both effects.

The capacitor trades the two steps against each other. A larger capacitor speeds the return to code 0 and slows the step to code 1023, and both figures move steeply with it. At 8.5 µm the down step overshoots early and meets 0.5 LSB near 114 ns, while the up step keeps a tail of 3.2 LSB at 100 ns and 1.0 LSB at 140 ns. The 8.4 µm capacitor lies closest to the point where the two steps take equally long, and it is the only side tried between 8.25 and 8.5 µm. An asymmetric pair (8.5 µm to busp, 7.5 µm to busn) left both steps nearly where they were, so both steps follow the busp capacitors.

##### Slow tail after the down step

The return to code 0 ends in a slow tail with a time constant near 170 ns, which the driver barely changes. At 300 and 400 ns the error was −0.22 and −0.11 LSB with the previous revision, −0.18 and −0.10 LSB with matched drivers and 7 µm capacitors, and −0.15 and −0.09 LSB with 8.5 µm capacitors. Extrapolated back, the tail alone is about −0.5 LSB at 100 ns. In the run with matched drivers and 7 µm capacitors, dacp rose by 0.22 mV and bottom by 43 µV between 300 and 600 ns while both buses stayed within 2 µV, so the ladder current still moves after the buses have settled. The tail must be removed in the output stage or the reference buffer before dac_settle can meet 100 ns at the slow corner.
