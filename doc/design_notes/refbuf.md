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

Schematic, from scratch runs that are not project benches: an ac run with the loop broken at the amplifier's inverting input and the m2m_ladder schematic at `bottom` (buses held at 0.6 V, switch gates on the rails), a .noise run of the same closed circuit, and a 100 us transient of refbuf with the bias block and the same ladder.

| Figure | tt | slow | fast |
|---|---|---|---|
| phase margin, both modes | 74 deg | 78 deg | 72 deg |
| unity-gain frequency, both modes | 135 kHz | 105 kHz | 155 kHz |
| systematic offset | +0.07 mV | +0.09 mV | +0.17 mV |
| noise at s, 1 Hz to 16 MHz (.noise estimate) | 38 uV | 33 uV | 42 uV |
| s within 0.05 % of its final value, from the start of the supply ramp, rst_n low | 11.4 us | 16.4 us | 8.4 us |
| step of s at the release of rst_n | 0.18 mV, under 2 ns | 0.13 mV, under 2 ns | 0.19 mV, 2 us |
| step of s at a mode change, either direction | under 1 uV | under 1 uV | under 1 uV |

The supply ramp takes 200 ns, with vref and the bias current ramped alongside. The wake-up time to state is therefore 17 us (slow corner), and every testbench must hold `rst_n` low at least that long. At the fast corner the release step settles within the first frame, which gives no done.

The largest contributors to the noise at s (tt) are M_s (16 uV), the mirror load (14 uV each), the bottom divider unit (14 uV), M5 (13 uV) and the input pair (11 uV each). The res_high_po units do make thermal noise in .noise. The fast corner stays 2 uV above the 40 uV that the budget allows.

Thirty mismatch samples of the previous amplifier at tt gave an offset of 0.65 mV sigma (0.33 % of gain) and a divider ratio error of 0.09 % sigma. The input pair is unchanged, and the samples were not rerun.

## Design failures

The first amplifier (Cc 5 pF, nothing on the gate of M_s) gave 91 uV rms at s at tt. M_s passes the output stage noise to s as a source follower over the whole band, and the bias current noise entered through the second stage load. A 20 pF capacitor on the gate of M_s, an RC filter on the mirror gate line, a 16 pF Cc and a longer mirror load brought it to 43 uV. The .noise runs on the loops circuit showed it.

An input pair of 192 um2 per device gave 1.14 mV offset sigma over thirty mismatch samples, because the kit's mismatch coefficient for pfet_01v8_lvt is 10.9 mV um. The pair is now 768 um2 per device and the load 160 um2, which gives 0.65 mV.

With a mirror load at W/L = 0.2 the input pair left saturation at the fast corner (0.13 V across it against 0.17 V needed), the unity-gain frequency halved and the systematic offset reached -0.32 mV. The load at W/L = 0.4 keeps 0.23 V across the pair. The loops testbench at the fast corner showed it.

The gate filter capacitor first sat in the composed cell, so the loops testbench, which breaks the loop between the sub-cells, measured a loop without it and a noise of 124 uV. It now belongs to refbuf_sink together with the wire loads. With the capacitor in the loop the phase margin fell to 63 deg at the fast corner, because the output pole moved down to about three times the unity-gain frequency. Raising Rz from 15 to 35 kOhm moved the compensation zero onto that pole and restored 69 deg or more in both modes.

The noise integral needs 40 points per decade. At 10 points per decade the sharp features near the unity-gain frequency inflated the tt figure from 45 to 58 uV.

### Kick at a mode change

With every amplifier current mirrored from `ib`, a change from slow to fast mode lifted s by 32 mV at tt, and s was still 0.1 mV off 13 us later (scratch transient, tt). Two causes were found. The second stage needs 123 mV more gate voltage at four times the current, and the first stage must move that node through Cc. Replacing the mirrored second-stage load with a resistor cut the kick to 1.7 mV, but the recovery still took 13 us. The waveform then showed the divider tap itself moving by 3 mV, because the tail moved by 77 mV with the fourfold current step and the gate charge of the 768 um2 pair was shared with the 12 pF filter, which only the 167 kOhm divider can restore. A resistor tail removed both. The amplifier is now the same circuit in both modes, and s moves by less than 1 uV at every corner. The cost is supply current in slow mode, where refbuf draws about 11 uA against 6.4 uA before, while fast mode draws about 18.5 uA against 25.2 uA.

### Pair out of saturation with a resistor tail

A 166 kOhm tail (5 uA at tt) carries 7.3 uA at the fast corner, where the mirror's gate voltage rises and the pair keeps only 0.22 V across it. The first-stage gain fell to about 18 and the systematic offset reached -0.63 mV (scratch ac run, fast). A 237 kOhm tail (3.5 uA at tt, 5 uA at fast) and a second stage at 2.5 times the mirror width bring the offset to +0.17 mV at the fast corner and below 0.1 mV at the others. The second stage's current and the mirror's do not track exactly over the corners, because the two resistors carry different voltages, and the remaining offset comes from that.

### Slow wake-up

The 12 pF filter charged only through the divider, and at the slow corner s was still 4 to 10 mV high during the first conversion after a 15 us reset. The filter capacitor is now precharged from s while `rst_n` is low. The scratch transient shows that the wake-up is then set by the loop's own start-up. The second stage charges the gate of M_s through its 181 kOhm load, and the input stage winds x1 down meanwhile, so s overshoots to 0.29 V (tt) to 0.32 V (slow) before it settles. Reducing this overshoot, for example by clamping x1 while `rst_n` is low, was not tried.
