# Bring-up of the logic's ORFS flow

The logic (`rtl/`, top `pll_ctrl`) is taken through the stock ORFS flow at `$FLOW_HOME` for the asap7 platform by `flow/run.sh`, from synthesis with the slang front end to the final report. The flow's own `make lvs` is not run. The flow bench (`benches/flow_bench.py`) runs it and reads its figures from the flow's reports. All figures in this note are from the layout.

## 1 Figures

The figures of `signoff sim signoff/pll.toml flow` on commit 5857efe are listed in the table below. The run took 2 threads. The same command on commit a8c6458, before the setup repair was bounded, and `make flow` on those files gave the same figures.

| Figure | Value | Source |
|---|---|---|
| setup_slack_ns | 0.258 | slow corner, ref, `addr[2]` to `rdata[0]` |
| hold_slack_ns | 0.021 | fast corner, ref |
| violations | 0 | routing DRC 0, unrouted nets 0, antenna nets 0 |
| logic_area_um2 | 312.1 | standard cells without fill and tap cells |
| logic_cells | 2577 | the same cells |
| logic_power_uw | 223 | fast corner (142 uW at slow), the flow's default switching activity |
| chain_delay_slow_ps | 324.3 | rising edge, four stages of one chain, the longer of the two |
| chain_delay_fast_ps | 156.4 | the same at the fast corner |

The worst slack of each corner is listed in the table below, in ps. The slow corner is the platform's SS library at 0.63 V and 100 C, the fast corner its FF library at 0.77 V and 25 C.

| Check | Corner | ref | div_mid | up_pulse | dn_pulse | asynchronous |
|---|---|---|---|---|---|---|
| setup | slow | 257.8 | 1018.0 | 1280.4 | 1279.1 | 1724.8 |
| setup | fast | 556.7 | 1010.1 | 1136.0 | 1135.8 | 1826.2 |
| hold | slow | 45.9 | 56.5 | 112.0 | 111.8 | 76.9 |
| hold | fast | 21.4 | 25.3 | 47.9 | 47.9 | 31.3 |

The core is 823.7 um² (the die 1078.5 um²) at 39% utilisation. Hold repair added 31 HB4xp67 hold buffers (section 3.2). The routed netlist `6_final.v` holds all eight stages of the two delay chains, `u_lock_detect.u_up_delay.g_stage[0..3].u_stage` and `u_lock_detect.u_dn_delay.g_stage[0..3].u_stage`, each driving the next stage's input directly. The bench fails if a chain stage of the synthesised netlist is missing after routing.

The bench took 8.27 CPU minutes (user and system of the flow) under `signoff sim` on commit 5857efe, or 498 s for the whole command by `/usr/bin/time`, and 7.45 minutes under `make flow` on the files of commit a8c6458 on a quieter machine. In the `signoff sim` run detailed routing took 323 s, global routing 33 s, clock tree synthesis 16 s and synthesis 11 s.

## 2 Constraints

The SDC (`flow/constraint.sdc`) is in ps and fF. `ref` runs at 4000 ps. `div_mid` runs at 1900 ps, below the 1908 ps that the ring's range_high of 6.29 GHz at ff (sign-off run of commit ce81ffc, schematic) gives at the smallest ratio of 12. The PFD pulses are clocks of their own (`up_pulse`, `dn_pulse`, once a reference cycle) that reach the wide-pulse flops through the chains. All four clocks are asynchronous groups. The port-to-D path of each wide-pulse flop is the pulse-width test itself and is a false path, while the flop's own toggle path stays timed. The register port takes 40% of the reference period on each side, the analog controls a quarter of it, and the outputs that `lor` drives a quarter of the `div_mid` period as well. `rst_n` is bounded to a quarter reference period with no hold check. Late and early derates of 1.05 and 0.95 apply to every path.

## 3 Failures met

### 3.1 Clock tree through the chains

The first run stopped in clock tree synthesis with ODB-0370, "Attempt to disconnect term A of dont_touch instance u_lock_detect.u_up_delay.g_stage[0].u_stage". The tree builder took the `up` and `dn` port nets as clock roots and tried to buffer them ahead of the held first stage, and it does not check dont_touch itself. The flow now gives it `-clk_nets "ref_clk div_mid"` through CTS_ARGS, so the pulse clocks keep the chains as their only path.

### 3.2 Hold buffers of the freed cell

Letting HB4xp67 through DONT_USE_CELLS let the resizer take it as well: in the first routed run 59 instances besides the chains, as port buffers and as hold buffers. The port buffers are now the stock BUFx2 (BUFFER_PORTS_ARGS). Hold repair still takes the cell, which is a hold buffer by design. The chain stages are therefore found by their instance name, not by their cell.

### 3.3 Report commands

This OpenROAD has no `-corner` on `report_worst_slack`, and `report_units` refuses a redirection (STA-0564), which stopped the final report. `flow/corner_report.tcl` now writes the time unit itself and takes the worst slack of each path group from `report_checks -scenes CORNER -format slack_only`.

### 3.4 Stale logs

After the failed final report, the next `make finish` took the log that the failed stage had left as done and went straight to the GDS. `flow/run.sh` now empties the build's logs, objects, reports and results before every run.

### 3.5 Run time

Detailed routing took most of the first runs, mostly in clearing end-of-line conflicts on M2 left by its first pass. The bring-up runs on the uncommitted flow files before commit a8c6458 are listed in the table below. Each ran the ORFS Makefile with the floorplan variables given on its command line, from the same synthesis except the last, and its CPU time counts from the floorplan.

| Floorplan | First-pass violations | Routing CPU | Flow CPU |
|---|---|---|---|
| utilisation 50%, density 0.60 | 651 | 389 s | 495 s (with synthesis) |
| utilisation 35%, density 0.45 | 605 | 348 s | 511 s |
| utilisation 35%, density 0.50, padding 2 and 1 sites | 494 | 299 s | 431 s |
| utilisation 65%, density 0.75 | 638 | 393 s | 567 s |
| utilisation 40%, density 0.55, area synthesis, M5 top layer | 501 | 387 s | 541 s (with synthesis) |

The padded floorplan of the third row is the one kept. Every run still needs three or more routing passes before the last violations clear, so a run of the bench costs about 8 CPU minutes against the 4 minutes aimed at.

The first run of the planted fault (section 4) took 12.98 CPU minutes, most of it in setup repair that could not succeed: 39 s in the floorplan, 105 s after the clock tree and 149 s after global routing. The flow now repairs the worst 5% of failing paths without the last gasp (TNS_END_PERCENT, SKIP_LAST_GASP). A run that meets setup does not reach that repair, and the run of section 1 is unchanged.

## 4 Planted fault

`tests/faults/flow_ref_period.patch` writes the reference period as 4, in ns, into the SDC whose unit is the ps. It was applied with `patch -p1` to an export of each commit, and `python3 benches/flow_bench.py --dir build/flow` run there. The results are listed in the table below.

| Run | setup_slack_ns | hold_slack_ns | violations | Bench CPU |
|---|---|---|---|---|
| Commit a8c6458, in `build/faultcopy` | -1.435 | -0.110 | 0 | 12.98 min |
| Commit 5857efe, in `build/faultcopy2` | -1.411 | -0.104 | 0 | 8.95 min |

The setup_slack row fails in both, and the hold row fails as well. Under the fault, the 4 ps reference clock makes every ref path fail by far more than repair can mend, so the routed logic grew to 3213 cells and its reported power to 139 mW.
