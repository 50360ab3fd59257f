# Bias

The bias block mirrors the bench current into every bias output, builds the ladder gate voltage from a replica of the ladder units, and holds the reference voltages vbus and vcm. Nothing in it is self-biased, so it needs no start-up circuit.

| Port | Function |
|---|---|
| ibias | 10 uA pushed in by the bench, terminated by a diode-connected NMOS |
| slow | buffered mode pin, high in slow mode |
| vg | ladder gate, from 60 replica units fed with 10 uA |
| vbus | bus reference for the dac_output regulators, gates only |
| vcm | summing-node common mode, about 0.815 vdd |
| ib_cmp, ib_ref | sink 10 uA in fast mode and 2.5 uA in slow mode |
| ib_out | sinks 10 uA in both modes |

Each mode-dependent output is four NMOS mirror units of 2.5 uA. Three of them have a series switch driven by the inverse of `slow`, so slow mode leaves one unit on.

The replica is 60 copies of the ladder unit in parallel, diode-connected and fed from a PMOS mirror. Their sources sit on a res_high_po resistor that puts them at the ladder's bottom voltage, so the replica runs at the ladder units' current density and vg tracks their threshold. The cell carries its own copy of the unit (replica_unit), which must stay equal to m2m_unit.

vbus is a resistor network from vg and vcm to vss (0.41 vg + 0.19 vcm). The threshold term in vg rises at the slow process while vcm falls with the supply, and the two cancel at the three corners.

## Results

Schematic, loops testbench, in fast mode (slow mode is within 0.1 uA).

| Figure | tt | slow | fast |
|---|---|---|---|
| vg | 1.164 V | 1.223 V | 1.095 V |
| vbus | 0.748 V | 0.745 V | 0.747 V |
| vcm | 1.467 V | 1.324 V | 1.610 V |
| ladder bottom | 0.369 V | 0.384 V | 0.337 V |
| supply current, ibias included | 27.3 uA | 25.9 uA | 28.9 uA |
| ib_ref, fast / slow mode | 10.07 / 2.54 uA | 9.78 / 2.46 uA | 10.29 / 2.60 uA |

At the crossings of process against resistors and supply, vbus stays within 0.70 to 0.78 V and the ladder bottom within 0.27 to 0.46 V. When one summing node alone is kicked by 30 mV, vcm moves by 9 mV and recovers with a 1 us time constant. Kicks in opposite directions, as in normal operation, move it by less than 1 uV.

## Design failures

vbus was first a mirrored 2.5 uA into a res_high_po resistor. It ranged over 0.69 to 0.78 V at the corners and 0.59 to 0.90 V when low or high resistors were combined with the other process corners, and at ff with high resistors a bus regulator loop no longer had a single unity-gain crossing. The vg and vcm network replaced it. Scratch runs of the loops testbench at the crossings showed it.

The PMOS mirror that feeds the replica first had L = 1. At the slow corner its output saw 0.34 V against 0.8 V on its diode, the replica current fell by 10 % and vg with it. L = 4 removed the error.

The replica first used a stack of eight units for the earlier ladder unit (W = 48, L = 8). When the ladder moved to small parallel units, the replica became 60 parallel copies of the new unit. The signoff tool requires each cell file to define every subcircuit that it uses, hence the copy of the unit.

## Revision without the gate replica

The ladder gates now sit on vdd, so the replica and vg are gone. vbus and vcm come from one divider of 33 res_high_po units of 30 kΩ from vdd to vss, with vcm at 27/33 and vbus at 11/33 of vdd. The divider draws 1.8 µA at 1.8 V. ib_out is now one 2.5 µA unit in both modes, and dac_output scales its own currents with the mode.

| Port | Function |
|---|---|
| ibias | 10 µA pushed in by the bench |
| slow | high in slow mode |
| rst_n | low during reset, connects the wake-up divider |
| vbus | vdd/3, bus reference for dac_output |
| vcm | 0.818 vdd, summing-node common mode |
| ib_cmp, ib_ref | sink 10 µA in fast mode and 2.5 µA in slow mode |
| ib_out | sinks 2.5 µA in both modes |

While rst_n is low, a second divider of the same 33-unit ratio at 1/8 of the resistance is connected to vcm and vbus through small transmission gates, so the 10 pF and 4 pF filter capacitors charge about eight times faster. It is switched off at both ends in normal operation. Its end switches add about 0.1 % to its ratio, which the main divider settles after reset.

| Figure | tt | slow | fast |
|---|---|---|---|
| vbus | 0.600 V | 0.540 V | 0.661 V |
| vcm | 1.473 V | 1.325 V | 1.620 V |
| bias supply current, ibias included | 13.6 µA | 13.0 µA | 14.6 µA |

These figures are from the loops testbench. vbus follows the supply, so it reaches 0.54 V at 1.62 V and 0.66 V at 1.98 V.

## Wake-up time not measured

No transient of the wake-up divider has been run, so the wake-up time at tt, slow and fast is not stated. The time constants of the main divider are about 1.5 µs on vcm and 0.9 µs on vbus, and those of the wake-up divider are about 0.2 µs and 0.1 µs.
