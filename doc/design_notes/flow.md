# Logic flow

The SAR logic (rtl/sar_logic.sv) is taken through the stock OpenROAD-flow-scripts in $FLOW_HOME on the sky130hd platform by one script, flow/run.py, with its settings in flow/config.mk and its constraints in flow/sar_logic.sdc:

    make flow                                           # build/flow/orfs
    signoff sim signoff/filadder.toml flow --corner tt  # the same script as the bench flow

The script runs `make finish` in a fresh folder ($SIGNOFF_DIR under signoff, build/flow otherwise), reads the flow's reports and prints its figures. It exits with status 1 and names the step or report when the flow fails or a figure cannot be read. The flow's `make lvs` fails as installed and is not run.

## Design

Synthesis (Yosys with read_slang) maps against the platform's typical view (tt_025C_1v80), as the stock flow does, and gives 190 cells and 2,128 um2, of which 41 are flip-flops. The floorplan is sized from that area at 30 % utilisation and an aspect ratio of 1, which gives a die of 88.22 um square with a 2 um core margin. After placement, timing repair, the clock tree and routing the block holds 322 cells, including 96 tap cells, 32 buffers from port buffering and timing repair and 8 clock tree cells (5 buffers and 3 dummy loads). The cells cover 2,700 um2, which is 39.5 % of the 6,832 um2 core. The netlist contains no conb_1 tie cell.

## Clock and ports

| Item | Value |
|---|---|
| clk | 166.667 ns (6 MHz), 0.2 ns uncertainty, 0.5 ns transition before the tree |
| rst_n | input delay 33.3 ns (20 % of the period) after the rising edge |
| cmp | input delay 20 ns after the falling edge |
| speed | false path |
| outputs | output delay 33.3 ns, 10 fF load |
| inputs | driven by sky130_fd_sc_hd__buf_4 |

The comparator latches on the falling clock edge, so cmp is launched half a period ahead of the rising edge that captures it. Its 20 ns budget covers the comparator's 2 ns decision time at the slow corner several times over. speed enters a two-stage synchroniser and is not timed. Its first register (speed_meta) is the only unconstrained endpoint.

## Corners and derate

| Corner | Liberty | Use |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup and hold, repaired |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | setup and hold, repaired |

Both Liberty files are read from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib through CORNERS, SLOW_LIB_FILES and FAST_LIB_FILES, so every repair step of the flow sees both corners. The two views lie outside the converter's supply range of 1.62 to 1.98 V at both ends. Both are the colder view of their pair, because a one-off timing run on the block routed with the hot slow view found it the harsher one. ss_n40C_1v60 gave 0.39 ns less setup slack than ss_100C_1v60, and ff_n40C_1v95 gave 0.02 ns less hold slack than ff_100C_1v95. The fast view is colder than the converter's fast corner (85 C) for that reason. Hold is repaired to a margin of 0.1 ns (HOLD_SLACK_MARGIN). Parasitics are extracted once with the platform's own OpenRCX rules and serve both corners, so the converter's high and low RC corners are not applied to the logic.

The SDC applies `set_timing_derate -early 0.95` and `set_timing_derate -late 1.05`, which scale every cell and net delay, on clock and data paths alike, by 5 %. OpenSTA's derate has no corner argument, so the same factors hold at both corners. Each stage of the flow writes the SDC forward with write_sdc, and the derate survives into 6_1_fill.sdc, which the final report loads. The per-corner slack is written by flow/corners.tcl (POST_FINAL_REPORT_TCL) in that same session to reports/6_corners.rpt. The script reads derate_pct from 6_1_fill.sdc and fails if either derate line is missing or the two differ in size.

A one-off check on the block of commit 1c20560, before `balance_en` was added, confirmed that the derate is in force. A separate OpenROAD session loaded 6_final.odb, 6_final.sdc and 6_final.spef with both corners, reproduced that run's four slack figures (47.011, 0.779, 49.006 and 0.0984 ns) exactly, and gave 47.143, 0.828, 49.043 and 0.113 ns once the derate was reset to 1.0. The check has not been repeated on the present block.

## Power

Power is the flow's own report_power at each corner, with the activity set by flow/activity.tcl (PRE_FINAL_REPORT_TCL). The clock runs at 6 MHz, cmp makes 0.5 transitions a cycle with a duty of 0.5, and rst_n and speed are held. OpenSTA propagates this activity through the logic. The figure is an estimate and comes from no simulation of the logic.

| Corner | Total power | Current at the corner's supply |
|---|---|---|
| slow (1.60 V) | 20.7 uW | 12.9 uA |
| fast (1.95 V) | 30.8 uW | 15.8 uA |

The bench prints the fast corner's figure as power_uw. The fast corner's figure is 0.8 uA above the 15 uA that the architecture plans for the logic. Sequential cells and the clock tree take 44 % and 43 % of it. The estimate moves by several per cent with synthesis alone: the same logic with the `balance_en` registers in blocks of their own (commit b7d3f31, not kept) gave 28.5 and 19.1 uW, and the logic before `balance_en` 27.7 and 18.6 uW. The supply bench, whose transient holds the logic in d_cosim and so draws nothing for it, adds the fast corner's 15.8 uA in fast mode and a quarter of it, 3.95 uA, in slow mode at 1.5 MHz.

## Results

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | 0 |
| derate_pct | 5 | at least 5 |
| setup_slack_slow_ns | 47.056 | at least 0 |
| hold_slack_slow_ns | 0.7874 | at least 0 |
| setup_slack_fast_ns | 49.016 | at least 0 |
| hold_slack_fast_ns | 0.1018 | at least 0 |
| power_uw | 30.8 | none |
| power_slow_uw | 20.7 | none |

Run: `make flow` (`python3 flow/run.py` in build/flow) on commit b8224c2, which took 154 s of wall time while eight simulations shared the cores. A version of the logic that grouped the `balance_en` registers in blocks of their own (commit b7d3f31, not kept) also met every row (0 violations, 47.075, 0.7847, 49.023 and 0.1003 ns). The flow runs with two threads (NUM_CORES = 2). An earlier run with eight threads and the hot slow view took 184 s, so more threads do not help a block this small.

The worst setup path at both corners runs from the falling-edge register track_fall to the sample output, which has half a period less the output budget. The path from balance_fall to the balance_en output has the same budget. The worst hold path at both corners is the code[1] register feeding itself. At the fast corner it ends at the 0.1 ns repair margin.

## Not covered

The logic's GDS has not been through DRC or LVS, and the flow has no typical corner. No design failure was met, and the first full run met every row.
