# M-2M divider misdivides in the kit's models

A ten-section M-2M current divider of identical units (nfet_01v8, W = 48 um, L = 2 um, vg
= 1.0 V, every leg draining into a bus held at 0.75 V, 80 uA out of the bottom node)
gave leg currents that were 2 to 12 % off their binary ratios (`make division`, deck
tests/cases/m2m_division.sp). At tt the worst leg was 8.7 % light (bit 5), and the error
pattern moved by several per cent between the slow and fast corners. Longer or wider
units, other gate voltages that keep every leg saturated, and nfet_01v8_lvt all showed
errors of 4 to 10 %. The major-carry error of bit 9 came out between 15 and 29 LSB and
moved by 2 to 9 LSB across the corners, far beyond what a trim found at typical and held
can absorb.

The cause is the model, not the circuit. Current division by a MOSFET ladder is exact
when the channel current splits as I = F(Vg, Vs) - F(Vg, Vd), which holds for a
charge-sheet device. The kit's BSIM4 models refer the threshold and the bulk charge to
the source, so a device from a to c does not carry the sum of the currents that the same
device carries from a to b and from b to c. A single unit swept in this way was off by
5 % in moderate inversion and by 7 to 10 % in weak inversion, whatever its size. Only
deep triode (every Vds under about 50 mV) divided to 0.1 %, and a ladder there cannot
steer between two buses, because its legs then follow any difference in bus potential.

The fix divides the main bits by parallel groups of identical units that share gate,
source (the bottom node) and bulk, so each unit sees exactly the same voltages in any
model, and the leg tops are saturated. The M-2M divider is kept where its ratio error
does no harm: the trim pool and trim sub-ladders, whose ratio only scales the trim step.
