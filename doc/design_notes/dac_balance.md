# Balance enable and the dac_balance testbench

The balance loop of dac_output integrates busp − busn onto its correction node, and it must not charge during the DAC's transients. dac_output therefore has an input `balance_en`, on which the integrator is to act only while it is high. The present dac_output does not use it yet, and a gated integrator that was tried made the bus balance worse (doc/design_notes/dac_output.md). `sar_logic` drives that input through a `logic_buffer` in `filadder` and raises it only while the DAC has been at code 0 for at least one clock cycle, in reset and start-up, and in the high phase of each frame's last track cycle, which ends at the hold.

## balance_en

| Logic state | balance_en |
|---|---|
| reset (rst_n low) | high |
| start-up, the three rising edges after the release of reset | high, falls at the rising edge that starts the first frame's track (cycle 10) |
| each frame | high from the rising edge of the last track cycle to its falling edge, at which the hold happens |
| change of speed | the new mode's track starts at the rising edge that acts on the change, with the DAC at code 0, and the frame rule applies in that track |

| Mode | Last track cycle | High for | DAC at code 0 before the rising edge |
|---|---|---|---|
| fast, 6 MHz | 11 | 83 ns | 167 ns (cycle 10) |
| slow, 1.5 MHz | 29 | 333 ns | 12.7 us (cycles 10 to 28) |

A change of speed that the logic acts on during the last track cycle cancels that cycle's hold. `balance_en` still falls at the falling edge of that cycle, and the next pulse comes in the last track cycle of the new mode.

Three flip-flops make the output. `balance_startup` (rising edge) is set in reset and clears at the end of start-up, `balance_rise` (rising edge) is high through the last track cycle, and `balance_fall` (falling edge) is low from the falling edge of the last track cycle to the next falling edge, so `balance_en = balance_startup | (balance_rise & balance_fall)` cannot glitch, because the two edge registers of the frame term never change at the same instant.

The directed test (tests/rtl/sar_logic_tb.sv) checks `balance_en` in reset in both modes, its fall at the start of the first track after reset in both modes, the single pulse of every measured frame in both modes (rising edge at the start of the last track cycle, falling edge half a cycle later together with the hold, the DAC at code 0 and the sampler tracking while it is high), the first pulse after a change to slow mode and after a change to fast mode, and a change acted on in the last track cycle. Five mutations of the logic (the start-up term held through cycle 10, the pulse a whole cycle long, the fall taken from the hold's register, the fast mode's last cycle in both modes, and the fall suppressed by a change) each failed the test, in scratch copies that were not kept. The logic bench and the reset test count `balance_en` among the outputs that must be known, and the logic bench checks that it is high in reset (doc/design_notes/model.md).

## Testbench

benches/dac_balance.sp drives the DAC chain with its real loads (bias, refbuf, dac_driver, m2m_ladder, dac_output, sample_hold and the comparator) with the converter's logic timing, without the logic itself. scripts/dac_balance_deck.py writes the deck, and tests/test_dac_balance_deck.py checks that the committed deck is the one it writes and that the deck's edges of `sample`, `strobe_en`, `balance_en`, `slow` and of the d lines of the searches are those of rtl/sar_logic.sv, simulated in Icarus with the same clock, reset and an ideal comparator.

Every logic output is a PWL source into a `logic_buffer`, as `filadder` buffers them. Its edge starts 0.21 ns after the clock source's edge (0.15 ns to the input bridge's threshold, 10 ps in that bridge and 50 ps in d_cosim) and takes 0.3 ns, as the output bridge. The d lines go through a `logic_buffer` as well, which delays them by one buffer against the converter, where the bridge drives dac_driver directly. The clock, reset, reference, bias current, input resistor and held trim codes (160, 71, 17 and 8 for bits 9 to 6, balance code 66) are those of benches/converter.spi.

Each mode runs from its own operating point with reset held. The deck holds both modes' sources in series and zeroes one set with the parameter `fastrun`, and the control block runs fast mode, then `alterparam fastrun = 0` and `reset`, then slow mode. Reset is released at 2 us. In slow mode `slow` rises at the start of the first track, as the logic takes the pin's mode there.

| Mode | Frames, in order |
|---|---|
| fast | searches of 64.3, 508.7 and 1019.7 LSB, the MSB frame |
| slow | search of 508.7 LSB, the MSB frame |

A search frame sets the trial codes of an ideal SAR for its input. The 508.7 LSB input lies 3.3 LSB below the MSB trial level, and the search of 1019.7 LSB ends at code 1019, so the DAC returns to code 0 through nearly full scale at the start of the next track. The MSB frame holds code 512 for cycles 0 to 4, code 1023 for cycles 5 to 7 and code 0 for cycles 8 and 9, so the strobes follow the half-scale step, a step of 511 codes and a full-scale step down. It holds an input of 511.6 LSB, which keeps xp − xn within the half scale that a search reaches. The input moves to the next frame's level 30 to 40 ns after each hold, through 1 kOhm. A slow frame takes 20 us, so slow mode has one search, the one whose decisions are closest to its trial levels.

A strobe is the falling crossing of the buffered clock at vdd/2 in cycles 0 to 9, which the deck measures and requires within 2 ns after the clock source's edge. The deck reads busp, busn, xp and xn at every strobe.

| Figure | Definition |
|---|---|
| bus_imbalance_max_uv | largest \|busp − busn\| at a strobe, every frame of both modes (row bus_balance, at most 100 uV) |
| bus_imbalance_fast_uv, bus_imbalance_slow_uv | the same in one mode |
| bus_imbalance_search_uv | the same over the search frames of both modes |
| msb_settle_error_lsb | x(strobe 0) − x(strobe 4) in the MSB frame over the bit-0 step (x(strobe 7) − x(strobe 9))/1023, with x = xp − xn, signed, the mode of larger magnitude |
| msb_settle_error_fast_lsb, msb_settle_error_slow_lsb | the same in one mode |

The deck exits with status 1 and a message when s at 1 ns is not within 1 % of vref/6 (an operating point that did not settle the reference), when a strobe edge is missing or late, when a node value at a strobe cannot be read, or when the MSB frame has no bit-0 step. Every measured value is preset to an impossible one before its `meas`, so a failed `meas` cannot pass on an old value.

The deck uses ngspice's default sparse solver. From the operating point with reset held, KLU failed the first time step at the fast corner ("timestep too small"), and at tt it took twelve times as many Newton iterations a step when the blocks were instantiated in another order (see the design history).

## Results

Runs: `signoff sim signoff/filadder.toml dac_balance --corner tt|slow|fast --schematic` (the ladder's schematic) on commit fe154d7 (a commit of an earlier session that was not kept, whose dac_output is that of commit 19fbe21 and does not use `balance_en` inside). The convergence run is the deck that signoff assembled for the tt run, copied into a scratch folder with `.options reltol=1e-5` added after the configuration's options and the maximum step halved (0.5 ns in fast mode, 1 ns in slow mode), and run by ngspice with the same initialisation file. ngspice printed `reltol (current) = 1e-05` after each of its two transients. CPU times are the user time of each run.

| Figure | tt | slow | fast | tt, reltol 1e-5, half step |
|---|---|---|---|---|
| bus_imbalance_max_uv | 1312.5 | 2052.7 | 701.8 | 1312.2 |
| bus_imbalance_fast_uv | 1312.5 | 2052.7 | 701.8 | 1312.2 |
| bus_imbalance_slow_uv | 333.6 | 809.8 | 248.3 | 333.9 |
| bus_imbalance_search_uv | 1312.5 | 2052.7 | 701.8 | 1312.2 |
| msb_settle_error_fast_lsb | 3.0002 | 2.417 | 2.5466 | 3.0038 |
| msb_settle_error_slow_lsb | 0.0451 | 0.1256 | 0.0926 | 0.0451 |
| CPU time | 9.1 min | 8.8 min | 8.7 min | 17.8 min |

The bus_balance row (at most 100 uV) is missed at every corner by a factor of 7 to 21. The largest imbalance in fast mode is at the MSB strobe of a search, the first at tt and the second at the slow and fast corners. In slow mode it is in the search at tt (MSB strobe) and fast (second strobe), and half a cycle after the step of 511 codes in the MSB frame at the slow corner.

Between the two tt runs the four bus figures moved by 0.3 uV at most and the fast mode's MSB error by 0.0036 LSB. Over the 60 strobes, busp − busn moved by at most 1.9 uV, except 83 ns after the full-scale step down in the MSB frame (strobe 8), where it moved by 20.9 uV, and xp − xn moved by at most 9 uV except at the two strobes that follow steps of 511 and 1023 codes (27 and 55 uV). An earlier pair of runs of the deck with KLU gave the same figures within 0.5 uV.

busp − busn at each strobe at tt, uV:

| Frame | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| fast, 64.3 LSB | −1313 | −720 | −641 | −685 | −1091 | −639 | −577 | −505 | −428 | −351 |
| fast, 508.7 LSB | −1251 | −584 | −852 | −679 | −599 | −497 | −401 | −310 | −224 | −69 |
| fast, 1019.7 LSB | −1024 | −589 | −433 | −362 | −299 | −228 | −153 | −78 | −20 | 67 |
| fast, MSB frame | 49 | 657 | 699 | 720 | 725 | −612 | 667 | 648 | 608 | 665 |
| slow, 508.7 LSB | −334 | −325 | −266 | −227 | −197 | −172 | −151 | −133 | −117 | −107 |
| slow, MSB frame | 82 | 76 | 68 | 62 | 56 | −79 | 54 | 50 | −38 | −38 |

In every search busp − busn starts about 1 to 1.3 mV negative at the MSB strobe in fast mode and recovers over the whole conversion, with a time constant of about 1 us, far slower than the DAC. In the MSB frame, which follows the return from code 1019, it stands near +0.65 mV at codes 512, 1023 and 0 alike. The imbalance therefore depends on the history of the frames more than on the code, as a balance integrator that charges during the DAC's transients would make it. The bit-0 step at xp − xn was 550.0 uV in fast mode and 554.6 uV in slow mode at tt.

On the extracted ladder, `signoff sim signoff/filadder.toml dac_balance --corner tt` on commit 19fbe21 (bit-9 trim held at 160) gave 1298.5 uV for bus_imbalance_max_uv and bus_imbalance_fast_uv, 337.3 uV in slow mode and 3.47 LSB for msb_settle_error_lsb.

## Converter with balance_en

`signoff sim signoff/filadder.toml adc_fast --corner tt --schematic`, on commit b7d3f31 (not kept), with `balance_en` wired from the logic to dac_output, converted the eight inputs to 71, 195, 260, 507, 575, 702, 763 and 957 (ideal 64, 192, 259, 508, 576, 704, 764 and 960), so max_error_lsb = 7 and the rows dc_fast_typ and dc_fast stay open. reset_margin_ns was 83.79 and the run took 13.5 min of CPU. The present dac_output does not use the pin yet, so the run shows that the converter still converts with the wider d_cosim vector and the new buffer, and nothing about gating the balance loop. The logic of commit b7d3f31 differs from the present one only in how the `balance_en` registers are grouped. A scratch deck with the d_cosim library alone (clock, reset and comparator input from ideal sources, not kept) showed `balance_en` falling with the first rising edge of `sample` at 1.417 us and the next pulse from 1.583 to 1.667 us, the last of which is the falling edge of `sample`.

## Design history

### balance_en unknown in reset

The first version made `balance_en` from two registers, one on each clock edge, both set in reset, and ANDed them. The logic bench holds reset from time zero without an edge on rst_n, so the falling-edge register stayed unknown until the first falling edge, and the bench read `balance_en` as X there in every seed. The sampler's output escapes this because its rising-edge register is 0 in reset. The start-up term now has a register of its own, which is 1 in reset and ORed with the frame term.

### A control vector hid a waveform

The first deck stored the values read at a strobe in control vectors named xp and xn. In ngspice a vector of that name replaces the node's waveform in the current plot, so every later read of v(xp) failed. The vectors are now named sum_plus and sum_minus, and the deck stops with an error when a read fails.

### Time step and solver

The first run of the deck at tt had not finished fast mode after 27 min of CPU. A scratch run of the first 0.3 us (in reset) took 23,000 Newton iterations for 900 time steps against 2,000 for 720 steps in the same circuit inside adc_fast, started from the same operating point. The two operating points agreed at every node compared, the comparator's metastable SR latch included, and replacing the deck's logic sources by DC sources changed nothing. Instantiating the blocks in filadder's order brought the count to 1,500, so the matrix solve depended on the ordering. The deck then failed the first time step at the fast corner with KLU, while the default sparse solver passed it with 2.7 iterations a step, so the deck now uses the sparse solver and keeps filadder's order.
