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

The slow-mode supply current was 211 uA at tt against 190 uA (supply bench) while only the
comparator and refbuf bias were cut fourfold. The bus and balance amplifiers of dac_output
are now cut with them, and the supply bench read 155.2 uA in slow mode at tt (clean-clone
sign-off run at commit 9dd7364).

## First conversion depends on the time step

adc_fast at tt was run twice on the circuits of commit 07604da, each alone on the machine: with the bench's maximum step of 1 ns it took 17 min and read code 71 for the first input (64.3 LSB) and 959 for 960.3 LSB; with a maximum step of 5 ns it took 12.5 min and read 67 and 957. The other six codes moved by at most 2 LSB. Because the first conversion's code moves with the step, the 1 ns step was kept, and the bench's error on the first conversion is partly a numerical one that is not yet understood.
