# filadder datasheet

filadder is a 10-bit successive-approximation ADC on SKY130 with two speeds. The input is
sampled by a bootstrapped NMOS switch onto a 1 pF MIM capacitor. The DAC is a MOSFET-only
M-2M ladder of identical NMOS units in the triode region, with every gate on vdd, used as
a current divider: each leg steers its share of the 80 uA reference current into one of
two buses, which regulated cascodes hold at one potential and which drive load resistors.
Small M-2M trim sub-ladders adjust bits 9 to 6. Every figure below names the run that made
it. The ladder core is drawn and extracted for capacitance; every other block is a
schematic with junction areas and estimated wire loads.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | °C |
| Reference vref | | 1.2 | | V |
| Bias current into ibias | | 10 | | uA |
| Input vin, through 1 kOhm | 0 | | 1.2 | V |
| Clock, fast mode | | 6 | | MHz |
| Clock, slow mode | | 1.5 | | MHz |

## Conversion

A frame is 12 clock cycles in fast mode and 30 in slow mode. The sampler holds at the
falling edge of the last cycle, the MSB trial follows at the rising edge of cycle 0, and
the comparator is strobed at the falling edge of cycles 0 to 9. The code is updated and
done is high for cycle 10, after which the DAC returns to code 0 and the sampler tracks
for 1.5 cycles (fast) or 19.5 cycles (slow).

After reset the logic takes the speed pin through its two-flop synchroniser, starts with
a track phase, and gives no done in the frame that reset ends. A change of the speed pin
later abandons the frame in progress and applies the new bias at once. A change to slow
mode withholds done for one whole frame. A change to fast mode withholds done for seven
whole frames (14 us), because the reference buffer settles for about 13 us after its bias
steps up fourfold.

While rst_n is low the filters of vcm, vbus and vref/6 are precharged. Reset must be held
for the wake-up time of 17 us after the supply is up, which the slowest corner sets: in
scratch transients of the bias block, the reference buffer and the ladder with rst_n held
low, s was within 0.05 % of its final value after 13.7 us at tt, 16.7 us at slow and
11.0 us at fast. Every testbench holds reset for exactly 17 us.

| Pin | Function |
|---|---|
| rst_n | asynchronous reset, active low; the sampler holds with the bootstrap capacitor charging |
| speed | 1 for fast mode, 0 for slow mode, synchronised |
| t9_0..t9_7, t8_0..t8_6, t7_0..t7_4, t6_0..t6_3 | trim codes, static; code 2^(n-1) is the middle of each range |
| bal0..bal6 | balance trim of the bus amplifiers, static; code 64 is the middle |
| code0..code9 | result |
| done | high for one clock cycle with each new code |

## Trim

Each trimmed bit has a sub-ladder of binary branches fed from a pool branch at the
ladder's bottom node, which takes p = 1/64.92 of the reference current at tt. A branch
follows its bit when its trim bit is 1 and the bit's complement when it is 0, so the trim
moves the bit's weight symmetrically about nominal in steps of 1/16 LSB. The ranges are
±255/32, ±127/32, ±31/32 and ±15/32 LSB for bits 9 to 6. The trim is found at the typical
corner for each part from the major-carry steps of the ladder (filadder/trim.py) and held
at every corner. The load resistors are 3·R_ref/(1 − p), which restores the gain that the
pool takes. The balance trim sets the bus amplifiers' offset in steps of about 17 uV, and
is found at tt in fast mode with the buses at code 512 (loops testbench). For a ladder
without mismatch the codes are 160, 71, 17 and 8 for bits 9 to 6 and 64 for the balance.

## Results

Figures are from the sign-off run of `make check` at commit 2f7715f, schematic view.

| Parameter | Condition | Result | Limit |
|---|---|---|---|
| Resolution | | 10 bits | |
| Conversion rate | fast / slow mode | 500 / 50 kS/s | |
| DC error, eight inputs | fast mode, tt | 1 LSB | 2 LSB |
| DC error, eight inputs | fast mode, slow and fast corners | 3 LSB | 3 LSB |
| DC error, three inputs | slow mode, every corner | 2 LSB | 3 LSB |
| Ladder DNL after trim | ten samples, worst corner (slow) | 0.41 LSB | 0.5 LSB |
| DAC settling, full-scale step | slow corner, fast mode | 65.3 ns | 100 ns |
| vg excursion on a full-scale step | slow corner | 3.1 mV | |
| Reference buffer phase margin | fast / slow mode, worst corner | 78.5° / 69.4° | 55° |
| Other loops, phase margin | worst corner | 65.5° | 55° |
| Supply current | fast mode, tt | 306 uA | 480 uA |
| Supply current | slow mode, tt | 211 uA (missed) | 190 uA |
| Comparator input noise, .noise estimate | worst corner | 120 uV rms | 300 uV rms (stretch) |
| Wake-up from supply ramp | tt, from a start-up run of the bias and refbuf outside sign-off (s within 1 mV) | 12 to 14 us | |

The supply currents include 10 uA (fast) and 2.5 uA (slow) estimated for the logic,
which runs in d_cosim and draws nothing in the transient. The wake-up time is not a row
of the specification, and the testbenches hold reset for 15 us to cover it.

## Ladder linearity

![DNL and INL of the ladder before and after trim, tt, the worst of ten mismatch samples](ladder_dnl_tt_sample_4.png)

The plot is made by `python3 -m scripts.plot_ladder` from the folder of sample 4 of the
ladder_dnl bench at tt, the worst of the ten samples there. Its largest DNL after trim
sits at the carries of bit 5, which is not trimmed.
