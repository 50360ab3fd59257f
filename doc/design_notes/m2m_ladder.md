# m2m_ladder design notes

## Series stacks do not divide by two

The first ladder was the planned M-2M divider: ten sections of W/L 48/8 units on vg, two-unit legs, bulk on vss. An operating-point run at tt with both buses held at 0.75 V and 80 µA drawn from bottom gave leg currents up to 2 % high on bit 9 and 4 to 7 % low on bits 3 to 6, and the pattern moved by several per cent between tt, slow and fast. The trim range of ±2 LSB cannot absorb a 2 % error on a 512 LSB bit.

The cause is the model, not the sizing. Division by a ladder is exact only when a unit's current separates into a function of its source minus the same function of its drain. The kit's BSIM4 cards do not separate. A saturated stack of two identical units carries 0.46 to 0.48 of one unit instead of 0.5 in strong inversion and 0.53 in weak inversion, with L = 4, 8 and 16 µm alike, so channel length does not cure it. `make division` reproduces the error at the three corners with a ten-section divider of W/L 48/2 units (deck tests/cases/m2m_division.sp): the legs come out 2 to 12 % off their binary ratios. The same runs showed a second fault: at W/L 6 and 80 µA the pinch-off voltage is about 0.70 V, so with leg tops at 0.73 V the upper units were not saturated (margins of −0.01 to 0.08 V at tt, worse at slow).

Every main bit is therefore a group of identical units (W/L 0.94/20) in parallel, all sources on bottom and all drains on the bit's top node, so every unit sees the same terminal voltages and the ratios rest on mismatch alone. The unit runs at 3.3 µA per square, which puts pinch-off near 0.6 V and leaves 0.20 to 0.26 V of saturation margin at every corner. Only bit 0 and the end are two-unit stacks, 4 to 7 % light (under 0.08 LSB). The trim pool stays an M-2M ladder, where a few per cent only scale the trim step. Both results come from operating-point runs of the ladder alone at tt, slow and fast, with the buses held at 0.75 V and 80 µA drawn from bottom.

## Steering switch drop

With steering switches of W = 8, 4 and 2 µm on bits 9 to 7 the small bits read 0.1 % high against bit 9, because the 17 mV drop of the bit-9 switch lowers its top node and the unit's output conductance is about 6 %/V. Switch widths now scale with the current down to bit 5 (16, 8, 4, 2 and 1 µm). Every top node is then within 8 mV of its bus, and bits 1 to 9 agree to 0.1 % (under 0.01 LSB on any bit below 4).

## Steering devices at the slow corner

A standard nfet_01v8 with its source at 0.73 V does not turn on with 1.62 V on its gate at ss and −40 °C (40 µA found no operating point). The switches are nfet_01v8_lvt at L = 0.35 µm, which pass 40 µA with 77 mV at W = 4 µm there.

## Trim range too narrow

The ladder_dnl bench at tt over ten mismatch samples left one sample with the trims of bits 9 and 8 at code 0 and carry errors of 0.52 and 0.32 LSB after trim. With six, five, four and three branches the trims reached only ±2, ±1, ±0.5 and ±0.25 LSB, less than four standard deviations of the carry errors. Each trim sub-ladder now has one more branch at its top, and the pool unit has about twice the conductance, so the step stays at 1/16 LSB while every range doubles. Operating-point runs of the ladder with its bias and reference buffer, buses held at 0.75 V, give ranges of ±3.96, ±1.96, ±0.97 and ±0.47 LSB on bits 9 to 6 and a step of 0.068 LSB at tt, and the pool takes f = 1/129 of I_ref at tt, 1/128.6 at slow and 1/129.7 at fast. The load resistors in dac_output follow f.

The pool unit was first four fingers of the main unit at L = 20 µm. That cost the bus regulators 4.8° of phase margin in the loops bench at the fast corner (64.7° down to 59.9°), because the trim branches' drains sit on the idle bus through closed switches and raised its capacitance at 38 MHz from 204 to 322 fF. The pool unit is now two fingers at L = 9.05 µm, which gives the same current with half the drain width, and the margin is back at 65.5°. A single 3.76 µm finger is not used because it falls in another model bin and carries 4.9 units instead of 4.

Scratch decks must run with the sign-off's .spiceinit (ngbehavior=hsa). Without it ngspice picks the model bin from the total width instead of the finger width, so bit 3 comes out 25 % light and bits 4 to 9 18 % heavy against bit 1.

## Fingers are not units

To shorten the transient runs, the unit groups of bits 1 to 9 were once drawn as single devices of 2^(k-1) fingers. A device of many fingers carried 4.6 % more current than the same number of separate units at the slow corner (ss, -40 °C), although the two agreed at tt, and a device of few fingers fell in between. The ladder without mismatch then showed carry errors of 3 LSB at bits 6 to 9 at slow (ladder_dnl's fixture run by hand on the slow header without mismatch). Every group is again made of separate units, and the ladder without mismatch is back to 0.045 LSB of DNL at slow.
