# Ring noise run cost

## 1 Where the time goes

The ring-noise part of the blocks bench (`benches/ring_noise.py`) places the kicks with a short free-running run, kicks every ring node 20 times in a transient of `ring_isf.sp`, and holds the ring at bias points of one cycle in `ring_noise.sp` for the node capacitance and the `.noise` runs. The pump, filter and PFD noise decks take about 4 s of CPU a corner (`noise_budget_cpu_s`).

The kick transient is limited by its largest step. A 2.3 ns rerun of the placing run showed no rejected step, about 3.1 Newton iterations a step and 92% of the time in device evaluation, and KLU gave the same time as the sparse solver (6.1 against 6.2 s). Its cost therefore follows the number of time points. In the held-ring deck every analysis finds its own operating point, which takes most of its time, so that cost follows the number of analyses (16 per bias point).

The CPU times of the blocks bench of commit 2f1618c at tt on this machine (`benches/pll_bench.py blocks --corner tt`, schematic, with little other load) are listed in the table below.

| part | CPU (s) |
|---|---|
| placing run | 6 |
| two kick runs, 164 kicks, 200 steps a cycle | 263 |
| capacitance and `.noise` at 12 bias points | 70 |
| pump, filter and PFD noise decks | 4 |
| ring tables, block decks, mismatch and model | 339 |
| whole bench | 682 (11.38 min) |

## 2 Changes

The kicks now go into one run, which saves the 4 ns lead-in of the second run. The kick run takes 150 steps a cycle instead of 200, and the ring is held at 8 bias points instead of 12. The capacitance and the `.noise` analyses run as separate ngspice runs, so the bench prints the CPU time of each. Direct Newton is cut at 20 iterations in the held-ring deck, which took the failed and slow operating points of the 8 bias points away (doc/notes/ring-noise-operating-point.md).

Every node still takes its own 20 kicks of 100 aC. The minimum wait between kicks was set to 1.8 cycles, but a node's kicks are 0.05 cycle apart in phase, so each kick still follows the last after 2.05 cycles and the plan is the same as at 2.0 cycles. A plan that took a node's phases in steps of 0.85 cycle brought the kicks to 1.85 cycles apart, about 9% less run time. It was dropped, because with two or three crossings per window the settle check no longer caught the synthetic ring that settles with a time constant of one cycle (`test_unsettled_kick_fails`).

The step and the bias points were chosen by the jitter figure of the blocks bench. Each pair of runs in the table below differs in that one setting only. The runs were made with the bench's own functions on the schematic, at the lock point of the blocks run of the same corner.

| corner | setting | jitter_ps | against | move |
|---|---|---|---|---|
| tt | 150 steps a cycle, 12 points, two kick runs | 3.8881 | 3.9216 at 200 steps | -0.9% |
| tt | 100 steps a cycle, 12 points, two kick runs | 3.8194 | 3.9216 at 200 steps | -2.6% |
| ff | 150 steps a cycle, 8 points, one kick run | 3.5969 | 3.6470 at 200 steps | -1.4% |
| tt | 8 points, 200 steps | 3.9167 | 3.9216 at 12 points | -0.1% |
| tt | 6 points, 200 steps | 4.0967 | 3.9216 at 12 points | +4.5% |
| ss | 8 points, 150 steps, one kick run | 4.7267 | 4.6491 at 12 points | +1.7% |
| ff | 8 points, 150 steps, one kick run | 3.5969 | 3.6298 at 12 points | -0.9% |

100 steps a cycle and 6 bias points were not taken. With all changes together the jitter at tt moved from 3.9216 to 3.8665 ps (-1.4%). The last CI run of the earlier method printed 4.71 ps at ss, against 4.7267 now. At ff the step and the bias points each move the jitter by about 1% in the same direction, so together they take it about 2.3% below the earlier method, whose run at ff was not repeated on this machine.

## 3 Cost after the changes

Both versions of `benches/ring_noise.py run --corner tt --band 12 --vctrl 0.3506` were run at the same time with one worker each, so that they saw the same load. The table below gives their CPU times.

| part | commit 2f1618c (s) | now (s) |
|---|---|---|
| placing run | 7 | 7 |
| kick runs | 308 | 244 |
| capacitance | 74, with `.noise` | 34 |
| `.noise` | | 37 |
| ring noise in all | 389 | 322 |

From 3.3 ns on, the kick run saves 54,000 time points against 72,000 in the two runs before, and it takes a few more iterations a step. The ring-noise CPU time fell by 17%, about 1.1 minutes a corner.

## 4 Blocks bench at the three corners

The blocks bench was run at tt, ss and ff side by side (`BENCH_WORKERS=1 make blocks CORNER=C`), on the schematic. The machine ran other benches beside them at a load of 4 to 5. Under such load the ring-noise part of commit 2f1618c took 389 s of CPU (section 3), against 339 s with little load, so these CPU times lie about 15% above those of a quiet machine. The results are listed in the table below, with the ring-noise CPU time split as the bench prints it.

| figure | tt | ss | ff |
|---|---|---|---|
| lock point (band, trim, vctrl) | 12, 13, 0.3506 V | 12, 17, 0.3264 V | 15, 19, 0.3951 V |
| jitter_ps | 3.8665 | 4.7267 | 3.5969 |
| jitter_vco_ps | 3.7877 | 4.6725 | 3.5695 |
| jitter_pump_ps | 0.2565 | 0.2987 | 0.2196 |
| jitter_resistor_ps | 0.7281 | 0.6357 | 0.3799 |
| jitter_pfd_divider_ps | 0.0880 | 0.1285 | 0.0641 |
| vco_pn_1mhz_dbchz | -78.82 | -78.09 | -78.99 |
| vco_fom_dbchz | -151.77 | -152.42 | -150.72 |
| ring noise CPU (s) | 273 | 283 | 299 |
| of which kick run (s) | 206 | 200 | 212 |
| of which capacitance and `.noise` (s) | 30 and 30 | 39 and 38 | 36 and 44 |
| bench_cpu_min | 10.50 | 10.35 | 13.57 |

The largest jitter is 4.73 ps at ss, within the 5 ps limit and above the 4 ps stretch goal. At ff the ring tables and block decks take 510 s of the bench, so the bench stays above 10 minutes there whatever the ring-noise part costs.

## 5 Open points

The blocks bench is still near 10.5 CPU minutes at tt and ss and 13.6 at ff on this machine. Shorter kick windows need a settle check that sees a slow ring-down within two or three crossings. The capacitance runs only set q_max, which cancels out of the phase noise, and could run at fewer bias points.

## 6 Runs

    build/venv/bin/python benches/pll_bench.py blocks --corner tt --dir DIR         (commit 2f1618c, before)
    BENCH_WORKERS=1 make blocks CORNER=tt    (and ss, ff, after)

The single-setting runs of section 2 called `noise_budget.jitter_figures` with the constants of `benches/ring_noise.py` changed and the model parameters and lock point of the blocks run at the corner.
