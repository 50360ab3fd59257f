# Reference buffer

The reference buffer forces node s to vref/6 across R_ref, so the ladder sinks I_ref = vref/(6 R_ref) = 80 uA into `bottom`. A two-stage Miller amplifier compares the filtered divider tap with s and drives the gate of the sink device M_s, whose drain is the ladder's bottom node. The cell is built from three sub-cells so that the loops testbench can break the loop between amplifier and sink without copying devices.

| Sub-cell | Ports | Contents |
|---|---|---|
| refbuf | vref bottom s ib vdd vss | the three sub-cells below |
| refbuf_div | vref vr6 vss | six equal res_high_po units (1.2 MOhm), 12 pF filter on vr6 |
| refbuf_amp | inp inn out ib vdd vss | PMOS lvt input pair, NMOS lvt mirror, NMOS lvt second stage, Rz (35 kOhm) and Cc (16 pF) |
| refbuf_sink | g bottom s vss | M_s, R_ref (2.5 kOhm), 20 pF gate filter |

The bias arrives as a current drawn out of `ib` (10 uA fast, 2.5 uA slow), so every current in the amplifier scales fourfold with the mode. The input common mode is 0.2 V, which leaves room only for a low-threshold PMOS pair. The pair bulk is tied to vdd because the body effect keeps the pair's drains in saturation at the fast corner. M_s runs near the edge of saturation (0.14 to 0.18 V across it over the corners, 0.07 V with low resistors at the slow process), which the loop tolerates.

## Results

Schematic, with the m2m_ladder schematic as load. Phase margins, unity-gain frequencies, supply currents and offsets come from the loops testbench, and the noise from .noise runs of the same circuit.

| Figure | tt | slow | fast |
|---|---|---|---|
| phase margin, fast mode | 86 deg | 96 deg | 79 deg |
| phase margin, slow mode | 72 deg | 77 deg | 69 deg |
| unity-gain frequency, fast / slow mode | 215 / 68 kHz | 286 / 72 kHz | 181 / 68 kHz |
| supply current, fast / slow mode (ib included) | 25.2 / 6.4 uA | 24.2 / 6.1 uA | 26.1 / 6.7 uA |
| systematic offset, fast mode | -0.009 mV | -0.002 mV | -0.044 mV |
| noise at s, 1 Hz to 16 MHz, fast / slow mode (.noise estimate) | 45 / 43 uV | 41 / 36 uV | 48 / 48 uV |

Thirty mismatch samples at tt give an offset of 0.65 mV sigma (0.33 % of gain) and a divider ratio error of 0.09 % sigma. The noise budget allows 40 uV at s, because the reference noise reaches the converter's input multiplied by about 3, so every corner but slow is over, by up to 20 %. About a third of the noise power lies above 1 MHz, where the ladder's own capacitance filters it before it reaches the buses, so the figure is pessimistic. The divider pole sits at 118 kHz and its kT/C is what matters.

The loop starts from zero without help. After a 1 us ramp of supply, reference and bias current, s overshoots to 0.3 V and is within 1 mV of its final value after 12 us at tt and 14 us at slow.

## Design failures

The first amplifier (Cc 5 pF, nothing on the gate of M_s) gave 91 uV rms at s at tt. M_s passes the output stage noise to s as a source follower over the whole band, and the bias current noise entered through the second stage load. A 20 pF capacitor on the gate of M_s, an RC filter on the mirror gate line, a 16 pF Cc and a longer mirror load brought it to 43 uV. The .noise runs on the loops circuit showed it.

An input pair of 192 um2 per device gave 1.14 mV offset sigma over thirty mismatch samples, because the kit's mismatch coefficient for pfet_01v8_lvt is 10.9 mV um. The pair is now 768 um2 per device and the load 160 um2, which gives 0.65 mV.

With a mirror load at W/L = 0.2 the input pair left saturation at the fast corner (0.13 V across it against 0.17 V needed), the unity-gain frequency halved and the systematic offset reached -0.32 mV. The load at W/L = 0.4 keeps 0.23 V across the pair. The loops testbench at the fast corner showed it.

The gate filter capacitor first sat in the composed cell, so the loops testbench, which breaks the loop between the sub-cells, measured a loop without it and a noise of 124 uV. It now belongs to refbuf_sink together with the wire loads. With the capacitor in the loop the phase margin fell to 63 deg at the fast corner, because the output pole moved down to about three times the unity-gain frequency. Raising Rz from 15 to 35 kOhm moved the compensation zero onto that pole and restored 69 deg or more in both modes.

The noise integral needs 40 points per decade. At 10 points per decade the sharp features near the unity-gain frequency inflated the tt figure from 45 to 58 uV.

## Open: mode change

A change of mode steps every current in the amplifier fourfold, and the second stage and its load do not follow at the same rate, so the gate of M_s and with it s are kicked. Going from slow to fast mode, s rises by 29 mV (tt) to 34 mV (fast corner) and is back within 50 uV only after 13 us at tt and 10 us at the fast corner. Going from fast to slow mode, s falls by 28 to 37 mV and is back within 50 uV after 17 us, inside the first slow frame. The first conversions after a change to fast mode would therefore carry a gain error of several per cent. This was seen in scratch transient runs of the composed cells with the bias block, and moving the tail ahead of the bias filter reduced the kick only by a sixth. The second stage needs 123 mV more gate voltage at four times the current, and the first stage must move that node through Cc while the loop runs at 200 kHz. Without the bias filter the kick is larger (51 mV) but settles within 50 uV after 8 us, at the cost of 58 uV of noise, so no filter setting reaches the 2 us of one fast frame. Two ways out remain: withhold done for about eight fast frames after a change to fast mode, or leave ib_ref at 10 uA in both modes, which costs 19 uA in slow mode.
