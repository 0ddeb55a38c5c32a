# Ring noise crossings off their grid at ss and -40 °C

## Failure

The blocks bench at ss, 0.665 V and -40 °C with the passives at 1.2 (`make crossings CROSSINGS=ss-cold` on commit a18b20b, schematic) stopped in the noise budget with "window vbn+: crossings scatter 3.71 fs about their grid, the ring has not settled 2 cycles after its step". The ring sat at band 24 with vctrl 0.3345 V and vbn held at 0.405601 V, at 3.99895 GHz. The stepped run then held each level for 5 cycles and read the last 3 of them at 150 steps a cycle.

## Cause

The failed run's own `ring_steps` record shows a ring that has settled. In the vbn+ window the crossings lie between -2.7 and +3.7 fs from their grid with no trend in time, and from 1.5 cycles after the step on, the period averaged over each half cycle lies within 3.6 fs of its value at 4 cycles. The unstepped windows of the same bench scatter about as much. The base window scattered 2.01 fs, and the two supply runs, which read 3 cycles from 3.5 ns, scattered 3.07 and 3.28 fs, so they would also have failed the check.

Two reruns of the failed `ring_steps` deck held each level for 12 cycles, one at 150 and one at 300 steps a cycle. The table below gives the largest distance of a crossing from the grid fitted over three cycles, read from several delays after each step. Both runs were made outside the bench on the schematic, with the deck, header and cells of the failed run.

| window | step | from 2 cycles | from 3 cycles | from 4 cycles | from 6 cycles | from 9 cycles |
|---|---|---|---|---|---|---|
| vbn +1 mV   | 150 a cycle | 3.71 fs | 3.38 fs | 3.08 fs | 3.94 fs | 3.04 fs |
| vbn -1 mV   | 150 a cycle | 2.82 fs | 3.25 fs | 2.50 fs | 3.06 fs | 2.67 fs |
| vctrl +5 mV | 150 a cycle | 3.86 fs | 3.76 fs | 4.16 fs | 4.21 fs | 4.13 fs |
| vctrl -5 mV | 150 a cycle | 3.56 fs | 3.57 fs | 3.25 fs | 3.34 fs | 3.21 fs |
| vbn +1 mV   | 300 a cycle | 0.86 fs | 0.83 fs | 0.78 fs | 0.82 fs | 0.71 fs |
| vbn -1 mV   | 300 a cycle | 0.95 fs | 0.94 fs | 0.93 fs | 0.74 fs | 0.68 fs |
| vctrl +5 mV | 300 a cycle | 0.58 fs | 0.45 fs | 0.35 fs | 0.29 fs | 0.25 fs |
| vctrl -5 mV | 300 a cycle | 1.14 fs | 1.10 fs | 0.68 fs | 0.96 fs | 0.94 fs |

At 150 steps a cycle the scatter does not fall with longer settling, and at 300 steps it falls by about a factor of four, the square of the step. The base window read 2.01 fs and 0.65 fs at the two steps. The check therefore failed on the numerical scatter of the time step at this corner, and more settling alone would not have passed it. The halved step moved the base frequency by +0.010% and each step's move of the frequency by less than 0.04%. The 300-step run took 112 s of CPU against 55 s.

The kick run has the same floor. A call of `ring_noise.measure_ring` at the same point without the sensitivity runs stopped with "lead-in crossings scatter 3.50 fs, the ring has not settled" at 150 steps a cycle.

## Fix

A run whose crossings fail their grid check is now made again, up to a fixed count of runs. A run that passes at once is the only run, so the runs and their decks at tt, ss and ff are those of before wherever they passed. The bench prints the settling, the steps a cycle and the run number it used. The tolerances (LEAD_TOLERANCE, SETTLE_TOLERANCE, STEP_LINEARITY) are unchanged. The retries of each run are listed in the table below.

| run | a retry | runs at most |
|---|---|---|
| stepped run | twice the settling and half the step | 3 (2, 4 and 8 cycles at 150, 300 and 600 steps) |
| supply runs | half the step | 3 |
| kick run    | half the step | 2 |

One failed window cannot tell a ring still settling from the scatter of the step, so the stepped run doubles both, and one retry mends either. Any other fault, such as a missing crossing kind, stops at once. The kick run takes one retry only, because it is the longest run of the bench and its retry doubles its CPU.

## Results

The stepped part alone at the failed point (`measure_sensitivities` with the failed run's header, BENCH_WORKERS=1, schematic) failed its first stepped run with the same 3.71 fs and passed its second, read 4 cycles after each step at 300 steps a cycle. Its windows then scattered 0.65 fs (base), 0.78, 0.77, 0.33 and 0.93 fs, and the supply runs passed at 300 steps with 0.80 and 0.67 fs. It gave vbn +19.103 GHz/V (signs 0.64% apart), vctrl -7.668 GHz/V (1.37%) and vdd +8.180 GHz/V at 3.99934 GHz, in six runs of 177 s of CPU.

The whole blocks bench was then run again at the crossing (`make crossings CROSSINGS=ss-cold` on commit bdbadbe, schematic, build/wires/blocks-ss-cold). The merged code since a18b20b held vctrl at 0.3345000 V instead of 0.334503 V, and the first stepped run failed with 4.02 fs in vbn+. Every run of the ring noise part is listed in the table below with the largest scatter its check read.

| run | steps a cycle | largest scatter | check |
|---|---|---|---|
| stepped run 1, read 2 cycles after each step | 150 | 4.02 fs (vbn+) | failed |
| stepped run 2, read 4 cycles after each step | 300 | 0.91 fs (vbn+) | passed |
| supply runs 1 | 150 | 3.25 and 3.26 fs | failed |
| supply runs 2 | 300 | 0.81 and 0.60 fs | passed |
| kick run 1 | 150 | lead-in 3.50 fs, 27 of 164 kick windows over their limit | failed |
| kick run 2 | 300 | lead-in 1.39 fs, kick windows 1.32 fs | passed |

The bench went through every row with jitter_ps 3.3069 (jitter_vco_ps 2.9483, jitter_resistor_ps 1.3815, jitter_bias_ps 0.4257, jitter_pump_ps 0.3810, jitter_pfd_divider_ps 0.0902) against its limits of 5 and 4 ps. It read vbn +19.103 GHz/V, vctrl -7.668 GHz/V and vdd +8.180 GHz/V, and the ring at 3.9994 GHz with 1.445 mW in its core. The ring noise part took 1008 s of CPU, of which 187 s went to the sensitivity runs and 770 s to the two kick runs, and the bench took 25.34 minutes of CPU (bench_cpu_min). The failed run of a18b20b had stopped after 10.4 minutes.

A call of `ring_noise.measure_ring` with the sensitivity runs at tt (band 16, vctrl 0.3751 V, outside the bench, schematic) passed each part in its first run. It made one placing run, one stepped run read 2 cycles after each step, two supply runs and one kick run, all at 150 steps a cycle. The decks of these five runs were the same byte for byte as those the code before the change writes from the same placing run, so the figures and the CPU at a corner that passes at once are those of before. That run read f_osc 4.0007 GHz, vbn +18.826 GHz/V, vctrl -4.601 GHz/V and vdd +4.252 GHz/V, a largest kick window scatter of 0.89 fs, and 373 s of CPU for the ring noise part.
