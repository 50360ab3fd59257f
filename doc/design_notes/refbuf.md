# Reference buffer

The reference buffer forces node s to vref/6 across R_ref, so the ladder sinks I_ref = vref/(6 R_ref) = 80 uA into `bottom`. A two-stage Miller amplifier compares the filtered divider tap with s and drives the gate of the sink device M_s, whose drain is the ladder's bottom node. The cell is built from three sub-cells so that the loops testbench can break the loop between amplifier and sink without copying devices.

| Sub-cell | Ports | Contents |
|---|---|---|
| refbuf | vref bottom s rst_n ib vdd vss | the three sub-cells below |
| refbuf_div | vref vr6 s rst_n vdd vss | six equal res_high_po units (1.2 MOhm), 12 pF filter capacitor with its precharge switches |
| refbuf_amp | inp inn out ib vdd vss | PMOS lvt input pair, NMOS lvt mirror, NMOS lvt second stage, Rz (35 kOhm) and Cc (16 pF) |
| refbuf_sink | g bottom s vss | M_s, R_ref (2.5 kOhm), 20 pF gate filter |

The bias arrives as a current drawn out of `ib` (10 uA fast, 2.5 uA slow), so every current in the amplifier scales fourfold with the mode. The input common mode is 0.2 V, which leaves room only for a low-threshold PMOS pair. The pair bulk is tied to vdd because the body effect keeps the pair's drains in saturation at the fast corner. M_s runs near the edge of saturation (0.14 to 0.18 V across it over the corners, 0.07 V with low resistors at the slow process), which the loop tolerates.

While `rst_n` is low the filter capacitor is connected to s instead of the divider tap, so the loop follows the unfiltered tap and charges the capacitor to s. At release the capacitor moves back to the tap with an error equal to the loop offset, which then decays with the divider time constant of about 2 us.

## Results

Schematic, from the loops testbench (ladder schematic at `bottom`) for the phase margins and from .noise runs of the same circuit for the noise.

| Figure | tt | slow | fast |
|---|---|---|---|
| phase margin, fast / slow mode (loops) | 86.6 / 72.7 deg | 96.2 / 76.9 deg | 79.1 / 69.5 deg |
| noise at s, 1 Hz to 16 MHz, fast mode (.noise estimate, first-cut amplifier, unchanged) | 45 uV | 41 uV | 48 uV |

While `rst_n` is low the filter capacitor is connected to s instead of the divider tap, so the loop follows the unfiltered tap and charges the capacitor to s. At release the capacitor moves back to the tap with an error equal to the loop offset, which then decays with the divider time constant of about 2 us. The wake-up time of the converter is taken from the `mode_change` testbench, whose first conversion after reset is a full-scale input.

Thirty mismatch samples at tt gave an offset of 0.65 mV sigma (0.33 % of gain) and a divider ratio error of 0.09 % sigma. The noise budget allows 40 uV at s, because the reference noise reaches the converter's input multiplied by about 3, so every corner but slow is over, by up to 20 %.

## Design failures

The first amplifier (Cc 5 pF, nothing on the gate of M_s) gave 91 uV rms at s at tt. M_s passes the output stage noise to s as a source follower over the whole band, and the bias current noise entered through the second stage load. A 20 pF capacitor on the gate of M_s, an RC filter on the mirror gate line, a 16 pF Cc and a longer mirror load brought it to 43 uV. The .noise runs on the loops circuit showed it.

An input pair of 192 um2 per device gave 1.14 mV offset sigma over thirty mismatch samples, because the kit's mismatch coefficient for pfet_01v8_lvt is 10.9 mV um. The pair is now 768 um2 per device and the load 160 um2, which gives 0.65 mV.

With a mirror load at W/L = 0.2 the input pair left saturation at the fast corner (0.13 V across it against 0.17 V needed), the unity-gain frequency halved and the systematic offset reached -0.32 mV. The load at W/L = 0.4 keeps 0.23 V across the pair. The loops testbench at the fast corner showed it.

The gate filter capacitor first sat in the composed cell, so the loops testbench, which breaks the loop between the sub-cells, measured a loop without it and a noise of 124 uV. It now belongs to refbuf_sink together with the wire loads. With the capacitor in the loop the phase margin fell to 63 deg at the fast corner, because the output pole moved down to about three times the unity-gain frequency. Raising Rz from 15 to 35 kOhm moved the compensation zero onto that pole and restored 69 deg or more in both modes.

The noise integral needs 40 points per decade. At 10 points per decade the sharp features near the unity-gain frequency inflated the tt figure from 45 to 58 uV.

### Kick at a mode change

With every amplifier current mirrored from `ib`, a change from slow to fast mode lifts s by about 32 mV at tt, and s is still 0.1 mV off 13 us later (scratch transient, tt). The second stage needs 123 mV more gate voltage at four times the current, and the first stage must move that node through Cc. The waveform also showed the divider tap itself moving by 3 mV, because the tail moved by 77 mV with the fourfold current step and the gate charge of the 768 um2 pair was shared with the 12 pF filter, which only the 167 kOhm divider can restore.

An amplifier biased from two resistors, the same circuit in both modes, removed the kick (under 1 uV at every corner in scratch runs), but it no longer cut its bias fourfold in slow mode, which the specification requires of the amplifiers, and it drew 11 uA in slow mode against 6.4 uA. That version was not kept. The mirrored amplifier stays, and the logic withholds done for seven whole fast frames (14 us) after a change to fast mode, so no code is flagged while s settles. A change to slow mode settles within the first slow frame, which gives no done.

A 166 kOhm tail resistor in that trial carried 7.3 uA at the fast corner and left the pair only 0.22 V, so the first-stage gain fell to about 18 and the offset reached -0.63 mV (scratch ac run, fast). A 237 kOhm tail fixed it there.

### Slow wake-up

The 12 pF filter charged only through the divider, and at the slow corner s was still 4 to 10 mV high during the first conversion after a 15 us reset. The filter capacitor is now precharged from s while `rst_n` is low. With the resistor-biased trial amplifier a scratch transient showed the wake-up then set by the loop's own start-up, with s overshooting to 0.29 V (tt) to 0.32 V (slow) and within 0.05 % after 11.4 us (tt), 16.4 us (slow) and 8.4 us (fast). The mirrored amplifier was not rerun in that scratch transient.
