# qpll_ctrl place and route

The controller `qpll_ctrl` goes through the stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform
ihp-sg13g2) from its RTL to a routed layout. `flow/run.sh` copies the four RTL files and the files of `flow/` into a
run folder outside the sources and runs the flow's own Makefile there with `flow/config.mk`. It then estimates the
power of the routed layout at typical. `make flow` runs it in `build/flow`, and the flow bench
(`signoff sim signoff/qpll.toml flow`) runs it in the bench's own folder and prints the figures that the rows
logic_setup, logic_hold and logic_route judge.

You need `openroad`, `yosys` (with `read_slang` built in) and `make` on the path, and `$FLOW_HOME` pointing at the
flow's `flow` folder.

## Constraints

`flow/qpll_ctrl.sdc` holds one clock, ref_clk, on the port clk with a period of 6.666 ns (150 MHz). Cell and net
delays are derated by 5%, early and late. Every input is driven by an sg13g2_buf_4 and every output carries 10 fF.

| Ports | Delay before the tree | Delay after the tree |
|---|---|---|
| inputs other than clk | 0.1 ns min, 2.0 ns max, from ref_clk | the same, from the register nearest the mean clock arrival |
| outputs | 0.0 ns min, 2.0 ns max, to ref_clk | the same, to the register nearest the mean clock arrival |

The port budgets follow the built tree through `at_mean_arrival` of `/opt/signoff/sdc.tcl`. The flow reads the
SDC before the tree with the clock ideal, so the SDC is read again after clock tree synthesis (`flow/post_cts.tcl`,
with `::clock_tree_built` set). The flow no longer holds SDC_FILE at that step, so the path is passed as
QPLL_CTRL_SDC. The inputs mon_cnt, vint_low and vint_high come from other clock domains and are synchronised or
read while frozen inside the controller. They are constrained as ordinary inputs here, which is stricter than
they need.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNERS | slow fast | the flow repairs both corners, with SLOW_LIB_FILES at 1.08 V and 125 °C and FAST_LIB_FILES at 1.32 V and -40 °C |
| CORE_UTILIZATION, PLACE_DENSITY | 45 %, 0.62 | |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns each | repair beyond zero, to cover the change from the router's estimate to the extracted layout |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the timing repair after the tree runs only after the SDC has been read again |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the library's fanout limit of 8 holds on the clock tree too |
| MAKE_TRACKS | `flow/make_tracks.tcl` | tracks at 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5, and 0.4 on Metal2 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | fill is placed after detailed routing, which never sees the decap cells' own Metal1 |
| OR_SEED | 42 | |
| NUM_CORES | 4 (set by `flow/run.sh`) | see *Run time* |
| POST_FINAL_REPORT_TCL | `flow/figures.tcl` | writes each corner's worst slack, the cell count and area, and the timer's setup check |

The final report extracts the routed layout with the platform's OpenRCX rules, at one nominal RC corner for both
library corners.

## Results

The figures come from the flow bench run by `signoff sim signoff/qpll.toml flow` on commit 96082d1, with
NUM_CORES 4 (routed layout, extracted with OpenRCX). Slack is the worst of setup and recovery, or of hold and
removal, over every path, ports included.

| Figure | slow | fast | Row |
|---|---|---|---|
| Setup slack (ns) | 0.243 | 3.175 | logic_setup, at least 0 |
| Hold slack (ns) | 0.171 | 0.113 | logic_hold, at least 0 |

| Figure | Value |
|---|---|
| Detailed routing violations, antenna violations | 0, 0 (logic_route, at most 0) |
| Slew, capacitance and fanout violations | 0 |
| Warnings of check_setup (unclocked, unconstrained) | 0 |
| Cells, fill aside | 6239, of them 469 flip-flops and 167 clock buffers and inverters |
| Cell area | 82,343 µm² |
| Core, die | 161,170 µm² at 51% utilisation, 437.7 × 437.7 µm (191,542 µm²) |
| Power at typical | 8.61 mW, an estimate (see below) |
| Run time | 9.0 min wall, 25.5 CPU min |

The power is OpenSTA's report_power on the routed layout with the typical library (1.2 V, 25 °C), the extracted
parasitics and every input toggling 0.1 times a clock cycle, propagated through the logic. The clock tree and the
flip-flops take 89% of it (3.75 mW in the tree, 3.91 mW in the flip-flops), mostly on every clock edge, so it
depends little on the assumed activity. The same estimate with the inputs toggling 0.01 times a clock cycle gives
7.63 mW. The controller never gates its clock.

The worst setup path at slow runs from the monitor's window count through the comparisons of the sequencer to
the next state (u_monitor.count to pd). The router's estimate after global routing gave -0.36 ns on the
interpolation operands of the multiply-divide, which the extracted layout does not confirm. The worst hold path
at fast is the step between the two flip-flops of the reset synchroniser.

## Run time

| NUM_CORES | Wall (min) | CPU (min) | Detailed routing (min) |
|---|---|---|---|
| 4 | 9.0 | 25.5 | 5.7 |
| 2 | 13.5 | 24.6 | 9.5 |

Detailed routing takes most of the time and most of the threads, and its result does not depend on the number of
threads (the two runs above give the same figures). The CPU time hardly changes with the thread count, so
`flow/run.sh` takes 4 cores by default to shorten the wall time when the flow runs beside the other benches on
eight cores. In CI run G, where it ran beside the loop and power benches, it still took 24.4 min of wall time and
27.6 CPU min, with the same figures as the bench run above. Set NUM_CORES to change it. The 4-core run is the bench above, which shared the
machine with one other single-threaded job, and an earlier bench run of the same sources on a quieter machine took
8.2 min and 23.1 CPU min. The 2-core run is `flow/run.sh` alone on the same sources.

With the Metal2 adjustment of 0.4 left out, detailed routing at 2 cores took 10.0 min and five iterations in
place of 9.5 min and four, and the setup slack at slow was 0.218 ns. The adjustment is kept for that small gain.
