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

While rst_n is low, a second divider of the same 33-unit ratio at 1/8 of the resistance is connected to vcm and vbus through small transmission gates, so the 10 pF and 4 pF filter capacitors charge about eight times faster. It is switched off at both ends in normal operation. Its two end units are shortened by the on-resistance of their switches, so its taps match the main divider at tt. The vbus gate is a minimum NMOS with a dummy of the same size on vbus, driven in antiphase, which takes back its channel charge at release. The PMOS half of that gate does not conduct at 0.6 V.

| Figure | tt | slow | fast |
|---|---|---|---|
| vbus | 0.600 V | 0.540 V | 0.661 V |
| vcm | 1.473 V | 1.325 V | 1.620 V |
| bias supply current, ibias included, both modes | 11.8 µA | 11.5 µA | 12.3 µA |

These figures are from the loops testbench. vbus follows the supply, so it reaches 0.54 V at 1.62 V and 0.66 V at 1.98 V.

## Wake-up

A transient of bias alone was run at each corner: the supply ramps from 0 to vdd in 200 ns, the bench pushes 10 µA into ibias, rst_n is held low for 4 µs and then raised, and the run continues to 30 µs. The final values are those at 30 µs, with the main divider alone. Times are from the start of the supply ramp. These are scratch runs, not a project testbench.

| Figure | tt | slow | fast |
|---|---|---|---|
| vcm within 0.05 % of final, rst_n low | 1.97 µs | 2.98 µs | 1.58 µs |
| vbus within 0.05 % of final, rst_n low | 2.02 µs | 3.09 µs | not reached, −0.11 % |
| vbus within 0.05 % of final, rst_n raised at 4 µs | stays within | stays within | 7.3 µs |
| step of vcm at the release of rst_n | +0.002 % | +0.001 % | +0.003 % |
| step of vbus at the release of rst_n | +0.012 % | +0.011 % | +0.010 % |
| extra supply current while rst_n is low | 13.7 µA | 11.2 µA | 16.9 µA |

At the fast corner the wake-up divider holds vbus 0.11 % below the main divider, although the switch resistances are compensated. The cause has not been isolated. The main divider then settles vbus within 3.3 µs of the release, well inside the reset time that the testbenches hold (8 µs in slow mode, 15 µs in fast mode).

### Wake-up divider errors

The first wake-up run (same transient, cell as first drawn) held vcm 0.096 % low at tt, 0.112 % at slow and 0.109 % at fast, so vcm never came within 0.05 % before release and needed about 1 µs more after it. The end switches of W = 20 and 10 µm add about 150 Ω and 70 Ω to a divider of 124 kΩ, which pulls the vcm tap down more than the vbus tap. Switches four times wider cut the error at tt to 0.024 %, but at ff, 85 °C their leakage in normal operation moved vbus by +0.14 %, so the switch widths were kept and the end units shortened instead. The vbus gate of W = 1 µm stepped vbus by −0.037 % at tt and −0.051 % at fast at the release, which the minimum gate and its dummy reduce to about +0.01 %.
