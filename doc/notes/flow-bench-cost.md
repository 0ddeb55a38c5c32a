# Flow bench CPU time

## 1 Where the time goes

The flow bench (`benches/flow_bench.py`, `make flow`) runs the stock ORFS flow on the logic with 2 threads. In the sign-off run of commit 1d36c7b it took 25.51 CPU minutes, and 18.01 minutes under the planted fault `tests/faults/flow_ref_period.patch`. Detailed routing took 1210 CPU seconds of the 1493 s that the stages logged. Every other stage took under 65 s. A stage with nothing to do, the macro placement, still took 8 s, most of it in reading the two library corners.

The detailed router takes the whole die twice in its first two passes (0 and 1). Each of these took 4.3 to 6.9 CPU minutes in every run below, whatever the floorplan or the top routing layer, so about 11 CPU minutes of routing are spent before the last violations are worked on. In the sign-off run the fourth and fifth passes (3 and 4) each left 3 violations, and the router then ran a stubborn-tile pass, which tries several strategies on each remaining tile in parallel. That pass alone took 6:10 CPU minutes. A run that reaches zero violations in its fourth pass never gets there.

## 2 Runs

Each run below is `python3 benches/flow_bench.py --dir build/flow` under `/usr/bin/time -v` in a copy of the working tree of commit f571e84 with the named change, two runs at a time beside other work at a load of 5 to 8. The bench's own `bench_cpu_min` is given, and the routing CPU time is that of the router's summary line. Run g repeats run c from a second copy and routed it in exactly the same passes, yet its first pass took 5:25 CPU minutes against 4:20 and the bench 1.6 minutes more. Differences of that size between runs are therefore load, and only the number of passes is compared.

| Run | Change | Bench CPU (min) | Wall (min) | Routing CPU (min) | Violations after each pass |
|---|---|---|---|---|---|
| sign-off | none, commit 1d36c7b | 25.51 | 14.5 | 19.1 | 553, 34, 17, 3, 3, 0 |
| a | `NUM_CORES=1` | 26.66 | 26.9 | 20.0 | 553, 34, 17, 3, 3, 0 |
| b | CORE_UTILIZATION 25, PLACE_DENSITY 0.40 | 22.32 | 14.0 | 15.0 | 413, 40, 20, 0 |
| c | MAX_ROUTING_LAYER M5 | 19.51 | 12.2 | 13.4 | 529, 61, 32, 0 |
| d | ABC_AREA 1 | stopped | | | |
| e | MAX_ROUTING_LAYER M4, clock layers M3 to M4, vertical pins on M3 | 20.69 | 12.9 | 13.6 | 553, 52, 4, 0 |
| f | runs b and c together | 20.41 | 13.6 | 13.3 | 508, 31, 12, 0 |
| g | run c again | 21.10 | 13.2 | 14.3 | 529, 61, 32, 0 |

One thread routed exactly as two did and cost as much CPU time, so the flow keeps 2 threads for its wall time. Run d was stopped after synthesis, because the area script of ABC gave 2599 cells against 2354 and a larger area (335 against 321 um²). No run changed the number of full passes, and every gain comes from the stubborn-tile pass that the sign-off placement needed.

The figures of the runs are listed in the table below. Every run met its rows.

| Run | setup_slack_ns | hold_slack_ns | violations | logic_cells | logic_power_uw | chain_delay_slow_ps | chain_delay_fast_ps |
|---|---|---|---|---|---|---|---|
| sign-off | 0.2864 | 0.0255 | 0 | 2747 | 272 | 434.2 | 228.2 |
| a | 0.2864 | 0.0255 | 0 | 2747 | 272 | 434.2 | 228.2 |
| b | 0.2541 | 0.0198 | 0 | 2759 | 280 | 434.2 | 228.1 |
| c | 0.2899 | 0.02407 | 0 | 2743 | 273 | 434.2 | 228.0 |
| e | 0.2854 | 0.02296 | 0 | 2740 | 273 | 433.7 | 228.0 |
| f | 0.2823 | 0.02047 | 0 | 2758 | 283 | 434.5 | 228.2 |
| g | 0.2899 | 0.02407 | 0 | 2743 | 273 | 434.2 | 228.0 |

## 3 Outcome

No change was kept. Run c (MAX_ROUTING_LAYER M5) saved about 5 CPU minutes on the passing flow, but under the planted fault of section 4 it cost about 5 minutes more, so the sign-off run, which runs both, gains nothing, and the routed layout would change for no gain. `flow/config.mk` keeps the platform's M7 top layer, the floorplan and two threads.

## 4 Planted fault

`tests/faults/flow_ref_period.patch` was applied with `patch -p1` to a copy of run c (fault c) and to a copy of the unchanged files (fault M7), and the bench was run in each. The two faulted runs overlapped for their last 6 minutes. The results are listed in the table below.

| Run | setup_slack_ns | hold_slack_ns | violations | Bench CPU (min) | Routing CPU (min) | Violations after each pass |
|---|---|---|---|---|---|---|
| sign-off, commit 1d36c7b | -1.381 | -0.1061 | 0 | 18.01 | 9.1 | 515, 26, 5, 0 |
| fault M7 | -1.381 | -0.1061 | 0 | 18.92 | 11.1 | 515, 26, 5, 0 |
| fault c | -1.413 | -0.1125 | 0 | 23.77 | 13.7 | 573, 47, 31, 0 |

The setup_slack row fails in both, and the hold row as well. Under the fault the M7 layout already cleared in four passes, and with M5 its third pass had 31 violations to clear instead of 5, so the faulted run costs more with the change. Setup repair took 122 s in clock tree synthesis and 145 s in global routing of fault c.

## 5 Limits

The 10 CPU minutes aimed at were not reached, for the bench or under the fault. The two full passes of the router take about 11 CPU minutes by themselves and the other stages about 5, and neither a lower density, a lower top layer nor a thread count moved the cost of a full pass beyond the scatter between runs. Which placements need the stubborn-tile pass could not be told ahead of a run, so a change to the logic can bring it back, and any gain from a top layer holds for one netlist only.
