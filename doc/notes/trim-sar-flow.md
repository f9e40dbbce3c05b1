# trim_sar through the OpenROAD flow

`flow/run.sh` takes `trim_sar` from its RTL to a routed block with the stock OpenROAD flow in `$FLOW_HOME`, on platform sky130hd at the channel's 77.76 MHz clock. Synthesis reads the SystemVerilog with Yosys's built-in slang front end, and the flow then runs floorplan, placement, clock tree, global and detailed routing, fill and its final report. The flow is given both timing corners, so placement, the clock tree and routing repair setup and hold against the slow and the fast library at once.

Once the block is routed, the script opens `6_final.odb` once for each corner in a separate OpenROAD run, extracts the parasitics again with that corner's rules, reads `flow/constraint.sdc` with the clock propagated, and writes the worst setup and hold slack, the slack of the port paths, the clock tree's latency, and counts of unrouted nets and of slew, capacitance and fanout violators. It then runs the kit's KLayout DRC deck (`sky130A_mr.drc` with the front-end, back-end and off-grid rules, on one thread) on the routed `6_final.gds`. `flow/flow_report.py` reads those summaries, the DRC report and the flow's metrics, and prints the figures. `make flow` runs it into `build/flow`, and the `flow` bench of `signoff/rxfe.toml` runs it in the bench's own folder, where it is judged by the rows `flow_violations`, `flow_setup_slack`, `flow_hold_slack`, `flow_tree_setup_slack` and `flow_tree_hold_slack`.

`violations` adds the router's DRC count (the larger of its metric and its report), the KLayout deck's markers, the antenna violations, the unrouted nets and the slew, capacitance and fanout violators of the worse corner. The library sets the slew and capacitance limits, and the SDC sets a fanout limit of 16, which the flow also repairs against (before it, one placement buffer drove 22 pins and a state register 14).

## Settings

| Setting | Value | Why |
|---|---|---|
| Clock `clk` | 12.860 ns | the CDR's 622.08 MHz reference divided by 8 |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold | margin for the reference's jitter |
| Slow corner | `ss_100C_1v60` with the maximum RC rules | sign-off's slow corner for sky130hd |
| Fast corner | `ff_n40C_1v95` with the minimum RC rules | sign-off's fast corner for sky130hd |
| Derate | 0.95 early, 1.05 late, on cells and nets | on-chip variation, in the SDC so that the flow repairs with it |
| `cmp`, `rst_n` input delay | 1.0 ns min, 5.0 ns max | see below |
| Output delay | 0 ns min, 4.0 ns max | the DAC switches, the latch and the blanking switch |
| Input driver, output load | `sky130_fd_sc_hd__buf_4`, 20 fF | a small driver and the analog blocks' gates with their wiring |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.1 ns | repair past zero, so that the final extraction does not eat the slack |
| `CORE_UTILIZATION` | 30% | leaves room for the power straps at 27 µm pitch |

`cmp` comes from the latch that `strobe` clocks, so it cannot change before a register's clock-to-output plus the latch's decision after the edge. We take 1 ns as its earliest change and give the latch 5 ns to resolve. `rst_n` is timed with the same window, as if the chip's reset logic released it in the clock's domain. A release at any other time does no harm either, because the first edge after it changes only the lowest bit of the wait counter.

The port delays count from the clock's source edge, not from the registers' mean clock arrival, so the SDC does not change once the tree is built. We kept it that way instead of reading the SDC again after the clock tree with budgets taken from the registers' arrival. Against the clock's source, every port check but one is pessimistic by the tree's latency, because `strobe` and the codes leave registers that sit behind the tree and the latch's `cmp` follows `strobe`. The exception is the setup of an input, whose data really arrives one latency later than the budget says. So the flow's report also gives the port paths' slack with every budget moved by the tree's latency, each in its unfavourable direction (input setup and output hold less the latest arrival, input hold and output setup plus the earliest). Those figures are 6.503 ns of setup and 0.334 ns of hold, held at or above zero by their own rows, so the re-read would change nothing that the rows judge.

## Figures

These come from `make flow` on the committed sources, which the `flow` bench runs in the same way. Slack is after routing, with the 5% derate, from the extraction of each corner.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| Setup slack | 6.398 ns | 7.385 ns | 6.398 ns |
| Hold slack | 0.251 ns | 0.178 ns | 0.178 ns |
| Input setup, hold | 6.983, 0.251 ns | 7.385, 0.752 ns | |
| Output setup, hold | 6.398, 1.559 ns | 7.911, 0.514 ns | |
| Clock latency at the registers | 0.44 to 0.48 ns | 0.17 to 0.18 ns | |
| Port slack, budgets moved by the latency | | | 6.503 ns setup, 0.334 ns hold |

| Figure | Value |
|---|---|
| Detailed-route DRC violations | 0 |
| KLayout DRC markers | 0 |
| Antenna violations | 0 |
| Unrouted nets | 0 |
| Slew, capacitance and fanout violators | 0, 0 and 0 at both corners |
| Cells, without taps and fillers | 103 (22 registers) |
| Cell area, without taps and fillers | 1217 µm² |
| Core area | 3337 µm² |

The worst setup path runs from the `half` register through its output buffer to the port, and the worst hold path lies between two registers at the fast corner. A whole run takes about 1.5 minutes of wall time with `NUM_CORES=2`, of which detailed routing takes about 17 s and the KLayout deck about 5 s.

## Notes

The flow's own final report gives one worst slack over both corners, with the platform's nominal extraction rules (6.416 ns setup and 0.177 ns hold). It says nothing of which corner set it, so the per-corner figures come from the runs of each corner. Their worst hold slack agrees with the flow's within 1 ps.

Everything the flow prints goes to `flow.log` in the run's folder, because the bench takes every `name = number` line on standard output as a figure. When the flow fails, the script prints the log's last lines and exits with an error. The reader fails on a missing report, an unreadable line, a slack that times no path or a DRC report of another cell.

The stock `make lvs` is not used, since it fails as installed.
