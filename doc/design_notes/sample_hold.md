# Sample-and-hold

The sampler tracks vin on the lower plate of C_S+ through a bootstrapped NMOS switch while xp and xn are reset to vcm. At the falling edge of `sample` the reset switches open first, the input switch about 4 ns later and the lower-plate switch about 8 ns later (typical corner), so the charge on xp is frozen before anything input-dependent moves. The order comes from two pairs of long-channel inverters loaded by 20 fF MiM capacitors. The rising edge opens the lower-plate switch at once and closes the input switch a few nanoseconds later.

## Reset switches too weak

With 0.42 um reset PMOS devices, xp was still 5.5 mV and xn 2.3 mV away from vcm at the end of a 250 ns track at the slow corner (vin = 1.2 V). The step of the lower plate at the start of the track kicks xp by up to 0.6 V, and the reset switch had a time constant of about 50 ns on 2.1 pF. Widening both switches to 2 um brought xp - xn at the end of the track below 0.1 uV at every corner, and the lower plate now settles to within e^-8 of vin in at most 87 ns of the 250 ns track.

## Hold sequence too slow

With 50 fF loads on the delay inverters the lower-plate switch closed 32 ns after the falling edge of `sample` at the slow corner, too close to the MSB trial 83 ns later. Loads of 20 fF place it at 14 ns (slow), 8 ns (typical) and 5 ns (fast).

## Gate oxide of the bootstrap

In the first cut the gate of the PMOS that connects the bootstrap capacitor to the switch gate was pulled to vss, so it saw the whole boosted voltage, about 2.9 V at the typical corner. It is now pulled to the lower plate of the bootstrap capacitor, which follows vin during the track. The largest gate-oxide voltage checked in the bootstrap (boosted nodes against their neighbours) is now 1.84 V at the fast corner (vdd = 1.98 V).

## Comparator load

The comparator's input capacitance depends on its differential state. With xp held at vcm - 0.6 V against xn at vcm, xp - xn departs from the linear value by up to 0.9 %. This does not matter to the converter because every decision near a code transition is taken with xp close to xn, where both inputs see the same capacitance. With the DAC outputs stepped by +vin/2 and -vin/2 after the hold, so that xp and xn meet inside the comparator's input range, the residual xp - xn is a constant -3 to -65 uV at all corners, which is an offset of the converter and below 0.05 % of the held value.
