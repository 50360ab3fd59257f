# Comparator

The comparator is a complementary-input preamplifier followed by a StrongARM latch and a NOR SR latch. The NMOS pair (60 uA tail in fast mode) carries the decision over the whole input range, vcm - 0.29 V to vcm. The PMOS pair (20 uA tail) takes at most 15 % of the input transconductance, at the fast corner with the inputs at vcm - 0.29 V. The preamplifier loads are diode-connected PMOS devices in parallel with a cross-coupled pair of half their width, which gives a gain of about 7. Every bias current is mirrored from the `ib` pin, so the preamplifier scales fourfold with the slow-mode bias. The latch is strobed while `strobe_en` is high and `clk` is low, and the SR latch holds `out` through the reset that follows.

## Offset testbench

benches/comparator_offset.sp finds the decision threshold at six common modes from vcm - 0.29 V to vcm (vcm = 0.82 vdd) in fast mode. The inputs are fed through 1 MOhm onto 2 pF each, so they float like the summing nodes while the latch kicks back. At each common mode a bisection over +/-40 mV takes 14 decisions, each from a fresh operating point with the latch in reset, one falling clock edge, and `out` read 83 ns (half a 6 MHz clock) after the edge. The resolution is 5 uV. The testbench prints the offset at each step and

| Figure | Definition | Limit |
|---|---|---|
| offset_change_lsb | (largest - smallest offset over the range) / (1.2 V/1024) | at most 0.25, every one of 10 mismatch samples at tt, slow and fast |

Without mismatch the offset stays within +/-25 uV at every step, and offset_change_lsb is 0.03 (tt), 0 (slow) and 0.02 (fast). The remaining spread is the timestep of the transient.

## Low preamplifier output with standard PMOS devices

The first cut used pfet_01v8 loads, whose threshold is close to 1 V. The preamplifier outputs settled at 0.57 V, about the source voltage of the NMOS pair, so the pair ran in triode and the gain fell to 0.18. The `ib` pin also sat at 0.44 V, too low for the sinking mirror in the bias block at the slow corner. The loads, the pair and the bias devices on the analog side now use pfet_01v8_lvt. The outputs sit near 1.09 V at the typical corner and the pin voltage is 0.6 V (slow corner, fast mode) to 1.5 V (fast corner, slow mode).

## Decisions repeated the previous one

With a NAND SR latch on the latch outputs, a 0.15 mV input after a 0.3 V step the other way was decided wrongly at the typical corner in fast mode, even though the preamplifier delivered the right sign at 1 mV. A NAND gate's input capacitance depends on the state of its other input, so the stored decision loaded the two latch outputs unequally and biased the next regeneration toward the previous answer. Equal inverters now buffer both latch outputs into a NOR SR latch. The comparator decides +/-10 uV after a 0.3 V opposite step correctly at all three corners in both modes.

## Noise above budget

The first .noise estimate gave 290 uV rms at the typical corner, against a budget of 150 uV. The output band of the preamplifier was set by only about 30 fF per output, so the sampled noise was close to kT/C of that node divided by the gain. Two 100 fF MiM capacitors across the outputs, in opposite orientations, reduce the estimate to 116 uV (typical), 113 uV (slow) and 120 uV (fast). The band below 1 kHz adds about 5 uV of that. The recovery from the 0.3 V step remains well within the 83 ns allowed.

## Offset moves with the common mode

With mismatch the offset moves by far more than 0.25 LSB over the common-mode range. The comparator_offset run at tt, stopped after three of its ten samples, gave offset_change_lsb = 0.23, 1.81 and 0.42. Sample 2 went from 5.60 mV at vcm - 0.29 V to 7.72 mV at vcm, steadily with the common mode. The slow and fast corners were not run with mismatch. A moving offset is expected from the input stage. The two pairs have independent offsets, and the share of the PMOS pair in the input transconductance changes with the common mode, so the weighted sum moves. The NMOS pair's own current-factor term also scales with its overdrive, which changes as its tail voltage follows the common mode. The comparator was not resized, so this row is open. Larger input and load devices reduce both offsets in proportion but not the ratio. A PMOS pair whose share of the transconductance stays constant, or one turned off over the range where the NMOS pair decides alone, would remove the first term.
