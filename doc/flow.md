# Trim search flow

The trim search logic (`rtl/trim_search.sv`) is placed and routed on sky130hd by the stock OpenROAD flow scripts (ORFS), with the flow's own configuration and scripts unchanged. `flow/config.mk` and `flow/constraint.sdc` describe the block, and `flow/run.sh` runs the flow to the final GDS, times the routed block at each corner and prints the three figures that the specification judges.

![Routed trim search logic](flow.png)

## Running the flow

You run the flow with `make flow` (or `flow/run.sh`), which takes about two minutes on 2 cores. The flow bench `signoff sim -j 2 signoff/mitpix.toml flow --corner tt` calls the same script. It prints exactly three figures:

```
route_violations = 0
setup_slack_ns = 36.742
hold_slack_ns = 0.105
```

Progress and the slack of each corner go to standard error. The script exits non-zero, and prints no figure, when the flow fails, a report is missing or a line of a report cannot be read. Every file the flow writes lies under `build/flow/`, with the log in `build/flow/flow.log`, the reports in `build/flow/reports/sky130hd/trim_search/base/` and the layout in `build/flow/results/sky130hd/trim_search/base/6_final.gds`. Each run starts from an empty folder.

| Figure | Source | Limit of the specification |
|---|---|---|
| `route_violations` | violations in the detailed router's final DRC report (`5_route_drc.rpt`), which must agree with the router's own count in `5_2_route.json` | 0 |
| `setup_slack_ns` | worst setup and recovery slack over the slow and fast corners | at least 0 |
| `hold_slack_ns` | worst hold and removal slack over the slow and fast corners | at least 0 |

The slacks come from `flow/corner_slack.tcl`, which loads the final database with the flow's extracted parasitics (`6_final.spef`) and reports each corner on its own. The flow's own worst slack in `6_finish.rpt` merges the corners and gives the same two numbers. `flow/figures.py` reads the reports and has its tests in `tests/test_flow_figures.py`.

## Configuration

| Setting | Value |
|---|---|
| Platform | sky130hd |
| Front end | Yosys with `read_slang` (`SYNTH_HDL_FRONTEND = slang`) |
| Core utilization | 30 % (41 % after timing repair and tap cells) |
| Placement density | 0.60 |
| Corners | `slow` and `fast` |
| Hold repair margin | 0.1 ns (`HOLD_SLACK_MARGIN`) |
| Router seed | 1 (`OR_SEED`) |
| Cores | 2 (`NUM_CORES`) |

Synthesis maps to the typical Liberty view (tt, 25 C, 1.8 V), as the stock flow does. Placement, clock tree and timing repair then work on both corners at once.

## Constraints

| Constraint | Value |
|---|---|
| `clk` period | 50 ns (20 MHz) |
| `clk` uncertainty | 0.25 ns |
| Input delay (`rst_n`, `start`) | 10 ns, a fifth of the period |
| Output delay (`test_pulse`, `trim`, `busy`, `done`) | 10 ns, a fifth of the period |
| `hit` | a clock of its own, asynchronous to `clk` |
| Derate | 0.95 on early paths, 1.05 on late paths (`set_timing_derate`) |

HIT is asynchronous to the clock and only clocks the hit flag. The flag reaches the logic through the two-flop synchronizer, so the two clock domains are cut in both directions (`set_clock_groups -asynchronous`). This also removes the path from the clear register to the flag's asynchronous clear, whose timing against HIT is set by the search sequence rather than by STA. The reset input is timed as an ordinary input, so the recovery and removal checks of the reset synchronizer are included.

## Corners

The kit's Liberty views do not include the supplies of the specification's corners (ss at 1.7 V and -40 C, ff at 1.9 V and 70 C), so views just outside those supplies are used.

| Corner | Liberty view | Process | Supply | Temperature |
|---|---|---|---|---|
| `slow` | `sky130_fd_sc_hd__ss_n40C_1v60` | ss | 1.60 V | -40 C |
| `fast` | `sky130_fd_sc_hd__ff_n40C_1v95` | ff | 1.95 V | -40 C |

Note that sky130hd shows temperature inversion. Gates are faster hot at ff, while flip-flops are faster cold. The routed block was therefore timed once more, outside CI, with the hot views `ss_100C_1v60` and `ff_100C_1v95` in place of the two above. It gave 37.193 ns of setup slack and 0.116 ns of hold slack, so the cold views are the binding ones for this block.

## Results

The last run was `make flow` at commit e9ae140, with `rtl/trim_search.sv` from commit a76b00b, on 2 cores. It took 1 minute 55 s, nearly all of it in the flow itself, and the flow bench took as long with the same figures. Two earlier runs of the same design took 1 minute 34 s and 1 minute 41 s.

| Figure | slow | fast | Worst |
|---|---|---|---|
| Setup slack (ns) | 36.742 | 38.968 | 36.742 |
| Hold slack (ns) | 0.851 | 0.105 | 0.105 |
| Detailed-route violations |  |  | 0 |

The detailed router needed four iterations and ended with no violations and no antenna violations. The maximum clock frequency reported by the flow is 75 MHz.

| Block figure | Value |
|---|---|
| Die | 82.5 um x 82.5 um (6807 um2) |
| Core area | 6096 um2 |
| Standard cells | 307 (232 cells of logic, clock tree and buffers, and 75 tap cells), with 582 fill cells |
| Flip-flops | 38 |
| Buffers added for timing repair | 35 |
| Cell area | 2489 um2 (1944 um2 after synthesis) |

The picture at the top is `final_routing.webp.png` of this run, scaled to 600 pixels.
