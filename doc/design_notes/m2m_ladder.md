# m2m_ladder design notes

The main DAC is a ten-section M-2M current divider of identical nfet_01v8_lvt units (W/L 12/6) with every gate on vdd, so every unit runs in the triode region. Each leg is a static unit from its ladder node to a mid node and a pair of switch units from the mid node to busp and busn. The switch that is on is itself a ladder unit at the gate level of the static units, so it takes part in the division exactly. The termination is two static units to busn.

| Figure (ladder alone, nominal, buses at 0.6 V, 80 µA from bottom) | tt | slow | fast |
|---|---|---|---|
| bottom | 0.405 V | 0.416 V | 0.393 V |
| LSB node n0 | 0.600 V | 0.600 V | 0.600 V |
| trim pool node | 0.538 V | 0.535 V | 0.539 V |
| R_unit, (0.6 V − bottom) over the main ladder's current | 2.47 kΩ | 2.34 kΩ | 2.62 kΩ |
| share of I_ref taken by the pool, p | 1/65.17 | 1/67.16 | 1/63.81 |
| bit 9 against binary from bit 0, trims at mid code | −0.37 % | −0.37 % | −0.42 % |
| bit 9 carry before trim, trims at mid code | −1.35 LSB | −1.38 LSB | −1.38 LSB |
| trim step (lowest branch) | 0.0624 LSB | 0.0605 LSB | 0.0639 LSB |

These come from operating-point runs of cells/m2m_ladder.spice alone on the sample-1 headers of tests/fixtures with MC_MM_SWITCH=0, set up as ladder_dnl's own operating-point deck (ideal bus sources, gates at vss or vdd), with a 0 V source added in series with pool0 to read the pool current and ngspice's numdgt at 12. The deck is a scratch copy and is not in the repository. The bit error grows by a factor of two from each bit to the next, so only bits 6 to 9 carry more than 0.05 LSB, and those are the trimmed bits. The carry error moves by 0.03 LSB between the corners, which the held trim absorbs. With W/L 8/4 units the same figures were −0.42 % and −1.43 LSB at tt, and R_unit was 2.50 kΩ.

## Trim pool and sub-ladders

The pool is a chain of 46 main units from bottom to the pool node, followed by an M-2M split of trim units into the sub-ladders of bits 9 to 6 (8, 4, 1 and 0.5 LSB) and two dump networks that put the remaining 2.5 LSB evenly on both buses. A trim unit is W/L 1/8, 1/16 of the main conductance, and the split presents about 18 main units of resistance, so p is set mostly by main units. Each sub-ladder branch has a static trim unit and a pair of trim switch units, and its lowest branch carries 1/32 LSB, so a trim step is 1/16 LSB. The ranges are ±255/32, ±127/32, ±31/32 and ±15/32 LSB on bits 9 to 6. The terminations of the sub-ladders of bits 9 and 7 go to busp and those of bits 8 and 6 to busn, so the constant part of the trim current is balanced.

The W/L 12/6 unit left the pool and the sub-ladders as they were. Its conductance at tt is about 1 % higher than the 8/4 unit's, so p moved from 1/64.92 to 1/65.17. The trim step is 0.0624 LSB at tt and the bit-9 branches span ±7.98 LSB, so the ranges and steps above still hold. One pool unit more or less would move p by about 1.5 %, four times the change. The load resistors in dac_output are 3·R_ref/(1 − p) with p = 1/64.92. For p = 1/65.17 they would be 0.006 % lower, which on each 21.00 µm res_high_po strip (325 Ω/sq, W = 2.85 µm) is 0.0013 µm, below the drawing grid, so the strip length stays 21.00 µm.

## Saturated and triode dividers

`make division` runs the same ten-section divider once with saturated nfet_01v8 units (W/L 48/2, bus at 0.75 V, gate at 1.0 V) and once with the ladder's own unit in the triode region, taken from cells/m2m_ladder.spice, at tt, slow and fast. The saturated legs come out 2 to 12 % off their binary shares and move by several per cent between corners. With the W/L 12/6 unit the triode legs lie within 0.43 % (bit 9 at fast; −0.39 % at tt and −0.38 % at slow) and move by 0.05 % at most.

## Saturated stacks do not divide by two (first cut)

The first ladder was the planned M-2M divider: ten sections of W/L 48/8 units on vg, two-unit legs, bulk on vss. An operating-point run at tt with both buses held at 0.75 V and 80 uA drawn from bottom gave leg currents up to 2 % high on bit 9 and 4 to 7 % low on bits 3 to 6, and the pattern moved by several per cent between tt, slow and fast. The trim range of ±2 LSB cannot absorb a 2 % error on a 512 LSB bit.

The cause is the model, not the sizing. Division by a ladder is exact only when a unit's current separates into a function of its source minus the same function of its drain. The kit's BSIM4 cards do not separate. A saturated stack of two identical units carries 0.46 to 0.48 of one unit instead of 0.5 in strong inversion and 0.53 in weak inversion, with L = 4, 8 and 16 µm alike, so channel length does not cure it. `make division` reproduces the error at the three corners with a ten-section divider of W/L 48/2 units (deck tests/cases/m2m_division.sp): the legs come out 2 to 12 % off their binary ratios. The same runs showed a second fault: at W/L 6 and 80 µA the pinch-off voltage is about 0.70 V, so with leg tops at 0.73 V the upper units were not saturated (margins of −0.01 to 0.08 V at tt, worse at slow).

The first cut therefore built the main bits as groups of parallel units and kept the M-2M divider only for the trim pool, which departed from the specified DAC. That array is gone.

## Trim units and the corners

The trim unit was first W/L 0.5/4. Its narrow-channel behaviour differs from the 8 µm main unit, and the pool's share moved from 1/67.8 at tt to 1/71.3 at slow and 1/65.5 at fast, a gain change of 0.12 % over the corners (operating-point runs of the ladder alone). A W/L 1/8 unit of the same conductance moves p by 0.07 % and a W/L 2/16 unit by 0.05 %, at four times the area. The W/L 1/8 unit was kept because its switch channels on the buses are a quarter of the main unit's.

## Levels are not the sum of the bit weights

With mismatch, the levels of the ladder alone differ by up to 0.97 LSB from the sum of the bit weights measured one at a time (ladder_dnl on the ladder alone, slow corner, seed 1, W/L 8/4 units). The two switch units of a leg differ, so steering a leg changes its conductance and with it the division in every section above. The trim search therefore takes the weight of a trimmed bit from its measured carry step, and ladder_dnl measures all 1024 levels.

## Held trim at the slow corner

Mismatch weighs more at the slow corner, where the overdrive of the units is about 0.5 V against 0.85 V at tt, while the trim found at tt is held. A sample whose bit 9 needs a large correction at tt therefore carries a residual carry error at slow that grows with that correction.

| Unit | Run | Worst DNL after trim, ten samples | Samples over 0.5 LSB |
|---|---|---|---|
| W/L 8/4 | `signoff sim signoff/filadder.toml ladder_dnl --samples 10`, extracted ladder, tt | 0.11 LSB | none |
| W/L 8/4 | the same, slow | 0.74 LSB (sample 2, bit 9 trim at code 201) | samples 2 and 8 |
| W/L 16/8 | the same at slow on the schematic, unit changed in a scratch copy | 0.20 LSB | none |
| W/L 12/6 | `signoff sim signoff/filadder.toml ladder_dnl --schematic --samples 10`, unit changed in a scratch copy, tt | 0.14 LSB | none |
| W/L 12/6 | the same, slow | 0.29 LSB (sample 3) | none |
| W/L 12/6 | the same, fast | 0.24 LSB (sample 5) | none |
| W/L 12/6 | `signoff sim signoff/filadder.toml ladder_dnl --samples 10 -j 2`, run by `make gain JOBS=2` on commit 6639e35 (a commit of an earlier session that was not kept, whose ladder netlist is that of commit 6c5ac00, drawn with full bus planes), extracted ladder, tt | 0.074 LSB (sample 6) | none |
| W/L 12/6 | the same, slow | 0.391 LSB (sample 5) | none |
| W/L 12/6 | the same, fast | 0.182 LSB (sample 5) | none |

A unit of four times the area (16/8) halves the threshold mismatch and meets the row at slow with margin, at the same conductance. It was not taken, because it quadruples the switch units' gate and channel capacitance on the buses and on the drivers, and because the layout script then missed its wiring budget (0.283 Ω on the bit 9 leg and 0.304 Ω on the pool chain against 0.25 Ω, `make layout` in the same scratch copy).

The ladder uses W/L 12/6 units (2.25 times the area), which meet the row at all three corners, on the schematic and on the drawn ladder. The per-sample figures of the schematic and the extracted runs are not comparable sample by sample, because the two netlists name and order their devices differently and so draw different mismatch. The worst extracted sample at slow is the one whose bit 9 needs the largest correction at tt (code 176 against 158 for the ladder without mismatch).

The same runs give these figures over the ten samples, after trim and before it (every trim code at its mid code):

| Corner | DNL after trim | INL after trim | DNL before trim | INL before trim |
|---|---|---|---|---|
| tt | 0.027 to 0.074 LSB | 0.031 to 0.182 LSB | 0.54 to 2.11 LSB | 0.45 to 1.13 LSB |
| slow | 0.085 to 0.391 LSB | 0.102 to 0.397 LSB | 0.25 to 2.46 LSB | 0.38 to 1.34 LSB |
| fast | 0.033 to 0.182 LSB | 0.056 to 0.222 LSB | 0.74 to 1.99 LSB | 0.51 to 1.05 LSB |

No trim code reached an end of its range in these runs. The codes found at tt over the samples and for the ladder without mismatch are in m2m_trim.md.

The larger switch units slow the DAC: dac_settle at slow read 169.9 ns against 135.2 ns with 8/4 units (`signoff sim signoff/filadder.toml dac_settle --corner slow`, scratch copy with the 12/6 unit, extracted ladder), and the regulators and drivers must settle the larger switch capacitance.

## Simulation

DC sweeps and operating points of the ladder must not use the KLU solver. With KLU a code sweep of the ladder alone took 145 Newton iterations a point, against 9 with the default sparse solver, for the same result.

A DC sweep of the codes through the whole DAC chain is too slow to run in sign-off. With dac_driver added a code took about 30 Newton iterations, and with dac_output, bias and refbuf as well it took 200 to 1400, most points falling back to gmin stepping (scratch sweeps at tt, 7.7 s a code with every block, about four hours a run). Loosening the tolerances or raising the iteration limits did not change the counts. ladder_dnl therefore sweeps the ladder alone between ideal buses, and the bus imbalance that the output stage leaves is measured by the loops testbench at codes 0, 1, 512, 1022 and 1023.
