# m2m_ladder design notes

## Series stacks do not divide by two

The first ladder was the planned M-2M divider: ten sections of W/L 48/8 units on vg, two-unit legs, bulk on vss. An operating-point run at tt with both buses held at 0.75 V and 80 µA drawn from bottom gave leg currents up to 2 % high on bit 9 and 4 to 7 % low on bits 3 to 6, and the pattern moved by several per cent between tt, slow and fast. The trim range of ±2 LSB cannot absorb a 2 % error on a 512 LSB bit.

The cause is the model, not the sizing. Division by a ladder is exact only when a unit's current separates into a function of its source minus the same function of its drain. The kit's BSIM4 cards do not separate. A saturated stack of two identical units carries 0.46 to 0.48 of one unit instead of 0.5 in strong inversion and 0.53 in weak inversion, with L = 4, 8 and 16 µm alike, so channel length does not cure it. The same runs showed a second fault: at W/L 6 and 80 µA the pinch-off voltage is about 0.70 V, so with leg tops at 0.73 V the upper units were not saturated (margins of −0.01 to 0.08 V at tt, worse at slow).

Every main bit is therefore a group of identical units (W/L 0.94/20) in parallel, all sources on bottom and all drains on the bit's top node, so every unit sees the same terminal voltages and the ratios rest on mismatch alone. The unit runs at 3.3 µA per square, which puts pinch-off near 0.6 V and leaves 0.20 to 0.26 V of saturation margin at every corner. Only bit 0 and the end are two-unit stacks, 4 to 7 % light (under 0.08 LSB). The trim pool stays an M-2M ladder, where a few per cent only scale the trim step. Both results come from operating-point runs of the ladder alone at tt, slow and fast, with the buses held at 0.75 V and 80 µA drawn from bottom.

## Steering switch drop

With steering switches of W = 8, 4 and 2 µm on bits 9 to 7 the small bits read 0.1 % high against bit 9, because the 17 mV drop of the bit-9 switch lowers its top node and the unit's output conductance is about 6 %/V. Switch widths now scale with the current down to bit 5 (16, 8, 4, 2 and 1 µm). Every top node is then within 8 mV of its bus, and bits 1 to 9 agree to 0.1 % (under 0.01 LSB on any bit below 4).

## Steering devices at the slow corner

A standard nfet_01v8 with its source at 0.73 V does not turn on with 1.62 V on its gate at ss and −40 °C (40 µA found no operating point). The switches are nfet_01v8_lvt at L = 0.35 µm, which pass 40 µA with 77 mV at W = 4 µm there.
