# Converter

## Conversions before the bias settled

The first whole-circuit run at tt released reset 2.3 us after the supply ramp and read
codes 1023, 992, 287 and 352 for the first four inputs, while the last three were within
1 LSB. Waveforms of a 7 us run showed vg reaching 1.1 V only after about 4 us, vbus
after 5 us, and the reference node s starting to rise after 5 us, because the vg and
vbus decoupling capacitors charge from the bias currents and the filtered vref divider
settles with a time constant of about 2 us. The testbenches now hold reset for 15 us in
fast mode (adc_fast, supply). In slow mode the first track lasts 13 us, so reset is held
for 8 us (adc_slow). The datasheet gives the wake-up time.

## A withheld frame after every reset in slow mode

The logic left reset in fast mode, so a part reset with the speed pin low saw a mode
change two cycles later, abandoned the frame and withheld done for a whole 20 us slow
frame. The logic now passes the pin through the synchroniser for two cycles after reset
and starts its first frame in the mode the pin selects, without a change. The directed
logic test covers a reset in slow mode.

## Trim gains read at half their value

The first ladder_dnl bench took a trim branch's weight as the change of busp current with
its bit set. A branch that follows its bit instead of the complement moves its current
with the bit in both states, so its weight changes by twice that current. With half the
gain the trim search overshot by a factor of two and made the DNL worse than at mid code
(0.26 against 0.08 LSB at tt without mismatch). The gain is now twice the current that
the branch moves, and the trim brings the same ladder to 0.06 LSB.

## Slow-mode supply current

The slow-mode supply current is 211 uA at tt against 190 uA (supply bench). Only the
comparator and refbuf bias are cut fourfold; the bus regulators of dac_output (about 70
uA with their standing currents), the bias block and the ladder's 80 uA are not. This is
open and listed in signoff/pending.
