# m2m_ladder design notes

The main DAC is a ten-section M-2M current divider of identical nfet_01v8_lvt units (W/L 8/4) with every gate on vdd, so every unit runs in the triode region. Each leg is a static unit from its ladder node to a mid node and a pair of switch units from the mid node to busp and busn. The switch that is on is itself a ladder unit at the gate level of the static units, so it takes part in the division exactly. The termination is two static units to busn.

| Figure (ladder alone, nominal, buses at 0.6 V, 80 µA from bottom) | tt | slow | fast |
|---|---|---|---|
| bottom | 0.403 V | 0.413 V | 0.392 V |
| LSB node n0 | 0.600 V | 0.600 V | 0.600 V |
| trim pool node | 0.538 V | 0.534 V | 0.539 V |
| share of I_ref taken by the pool, p | 1/64.92 | 1/66.76 | 1/63.62 |
| bit 9 against binary from bit 0 | −0.42 % | −0.42 % | −0.47 % |
| bit 9 carry before trim | −1.43 LSB | −1.45 LSB | −1.49 LSB |

These come from operating-point runs of cells/m2m_ladder.spice alone with ideal bus sources, the same fixture that `python3 -m filadder.ladder_dnl --alone` uses. A unit is about 2.5 kΩ at 1.8 V. The bit error grows by a factor of two from each bit to the next, so only bits 6 to 9 carry more than 0.05 LSB, and those are the trimmed bits. The carry error moves by 0.06 LSB between the corners, which the held trim absorbs.

## Trim pool and sub-ladders

The pool is a chain of 46 main units from bottom to the pool node, followed by an M-2M split of trim units into the sub-ladders of bits 9 to 6 (8, 4, 1 and 0.5 LSB) and two dump networks that put the remaining 2.5 LSB evenly on both buses. A trim unit is W/L 1/8, 1/16 of the main conductance, and the split presents about 18 main units of resistance, so p is set mostly by main units. The load resistors in dac_output are 3·R_ref/(1 − p) with p = 1/64.92. Each sub-ladder branch has a static trim unit and a pair of trim switch units, and its lowest branch carries 1/32 LSB, so a trim step is 1/16 LSB. The ranges are ±255/32, ±127/32, ±31/32 and ±15/32 LSB on bits 9 to 6. The terminations of the sub-ladders of bits 9 and 7 go to busp and those of bits 8 and 6 to busn, so the constant part of the trim current is balanced.

## Saturated and triode dividers

`make division` runs the same ten-section divider once with saturated nfet_01v8 units (W/L 48/2, bus at 0.75 V, gate at 1.0 V) and once with the triode units of this ladder, at tt, slow and fast. The saturated legs come out 2 to 12 % off their binary shares and move by several per cent between corners. The triode legs lie within 0.47 % (bit 9) and move by 0.05 % at most.

## Saturated stacks do not divide by two (first cut)

The first ladder was the planned M-2M divider: ten sections of W/L 48/8 units on vg, two-unit legs, bulk on vss. An operating-point run at tt with both buses held at 0.75 V and 80 µA drawn from bottom gave leg currents up to 2 % high on bit 9 and 4 to 7 % low on bits 3 to 6, and the pattern moved by several per cent between tt, slow and fast. The trim range of ±2 LSB cannot absorb a 2 % error on a 512 LSB bit.

The cause is the model, not the sizing. Division by a ladder is exact only when a unit's current separates into a function of its source minus the same function of its drain. The kit's BSIM4 cards do not separate. A saturated stack of two identical units carries 0.46 to 0.48 of one unit instead of 0.5 in strong inversion and 0.53 in weak inversion, with L = 4, 8 and 16 µm alike, so channel length does not cure it. `make division` reproduces the error at the three corners with a ten-section divider of W/L 48/2 units (deck tests/cases/m2m_division.sp): the legs come out 2 to 12 % off their binary ratios. The same runs showed a second fault: at W/L 6 and 80 µA the pinch-off voltage is about 0.70 V, so with leg tops at 0.73 V the upper units were not saturated (margins of −0.01 to 0.08 V at tt, worse at slow).

The first cut therefore built the main bits as groups of parallel units and kept the M-2M divider only for the trim pool, which departed from the specified DAC. That array is gone.

## Trim units and the corners

The trim unit was first W/L 0.5/4. Its narrow-channel behaviour differs from the 8 µm main unit, and the pool's share moved from 1/67.8 at tt to 1/71.3 at slow and 1/65.5 at fast, a gain change of 0.12 % over the corners (operating-point runs of the ladder alone). A W/L 1/8 unit of the same conductance moves p by 0.07 % and a W/L 2/16 unit by 0.05 %, at four times the area. The W/L 1/8 unit was kept because its switch channels on the buses are a quarter of the main unit's.

## Levels are not the sum of the bit weights

With mismatch, the levels of the ladder alone differ by up to 0.97 LSB from the sum of the bit weights measured one at a time (ladder_dnl --alone, slow corner, seed 1). The two switch units of a leg differ, so steering a leg changes its conductance and with it the division in every section above. The trim search therefore takes the weight of a trimmed bit from its measured carry step, and ladder_dnl measures all 1024 levels.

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

A unit of four times the area halves the threshold mismatch and meets the row at slow with margin, at the same conductance, so p and the trim steps do not move. It is not in the design yet, because it quadruples the switch units' gate and channel capacitance on the buses and on the drivers, which the bus loops, the drivers and dac_settle were not sized for, and because the layout script then misses its wiring budget (0.283 Ohm on the bit 9 leg and 0.304 Ohm on the pool chain against 0.25 Ohm, `make layout` in the same scratch copy).

A unit of W/L 12/6 (2.25 times the area) meets the row at all three corners on the schematic. The layout script draws it within the wiring budget once the pool link between the main array and the split block is widened from 12 to 22 um (0.242 Ohm on the bit 9 leg and 0.249 Ohm on the pool chain), and LVS then matches (`signoff run signoff/m2m_ladder.toml --only drc,lvs` in the scratch copy; a link 24 um wide shorted mid9 to n8). The larger switch units slow the DAC, though: dac_settle at slow reads 169.9 ns against 135.2 ns with 8/4 units (`signoff sim signoff/filadder.toml dac_settle --corner slow`, same copy, extracted ladder). Carrying the unit through moves every converter figure, so it waits for a session that can rerun every transient bench at every corner before the change lands.

## Simulation

DC sweeps and operating points of the ladder must not use the KLU solver. With KLU a code sweep of the ladder alone took 145 Newton iterations a point, against 9 with the default sparse solver, for the same result.

A DC sweep of the codes through the whole DAC chain is too slow to run in sign-off. With dac_driver added a code took about 30 Newton iterations, and with dac_output, bias and refbuf as well it took 200 to 1400, most points falling back to gmin stepping (scratch sweeps at tt, 7.7 s a code with every block, about four hours a run). Loosening the tolerances or raising the iteration limits did not change the counts. ladder_dnl therefore sweeps the ladder alone between ideal buses, and the bus imbalance that the output stage leaves is measured by the loops testbench at codes 0, 1, 512, 1022 and 1023.
