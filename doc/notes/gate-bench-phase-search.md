# Gate bench: coarse and refined phase search

## 1 Method

The gate bench keeps its grid of 40 enable phases, 6.25 ps apart, with rising toggles at the even and falling toggles at the odd steps after the start of a clock source rising edge. Each circuit is now run twice instead of once over the whole grid. The first run toggles `gate_en` at every fourth phase of each direction (grid points 0, 1, 8, 9, 16, 17, 24, 25, 32 and 33). For every toggle the bench takes the response of `out` (its first crossing after a rising toggle, its last after a falling one) from the start of the clock period in which the toggle lands. Two neighbouring coarse points of one direction that are answered on the same clock edge give the same response to within a few fs, while across the first flop's sampling instant the response moves by one period. Every grid point between two neighbours whose responses differ by more than 1 ps is run in the second run. Where the two directions need different numbers of points, the shorter one is filled with its unrun points nearest the others, because the toggles must alternate. A circuit with one sampling instant per direction thus runs 16 toggles instead of 40, and the grid points next to the sampling instant are all run as before.

Toggles stay at least 1256.25 ps (five periods and one phase step) apart, so every window keeps the margin that the doubled wire loads at ss need. The enable source is a PWL that the bench writes to `enable.spice`, with the 20 ps edges of the former PULSE source, and the deck saves only `out`, `en` and `clk`.

Two figures changed meaning. `min_pulse_seed` and `min_pulse_phase_ps` name the lowest seed, and then the earliest phase, whose pulse lies within 0.05 ps of `min_pulse_ps`, since the 2 ps step alone moves a pulse by up to 0.04 ps. Before, they named the exact minimum, which fell on femtosecond ripple between phases. `gate_toggles` now counts the toggles of all runs over all circuits (96) instead of the toggles of one run (40). `gate_phases.txt` lists every grid point and shows "-" where a circuit did not run it.

## 2 Results

Every run below is from the schematic, made with `python3 benches/gate_bench.py --corner C` on copies of the working tree of commit f571e84 with two workers, while other simulations shared the machine. The table below gives the CPU time of the ngspice runs (`bench_cpu_min`).

| Corner | Uniform sweep | Coarse and refined search |
|---|---|---|
| tt | 5.23 min | 2.41 min |
| ff | 5.06 min | 2.19 min |

Each circuit now simulates 56.9 and 37 clock periods in its two runs, against 207 periods in the single run before, which is 45% of the simulated time. In every run at both corners, and in the fault runs, the second run took grid points 34 to 39, so the sampling instant lay between 200 ps and the end of the period. Saving only three vectors left the output unchanged to the byte, and its effect on the CPU time (about 0 to 10% in three pairs of runs of the coarse deck) was within the spread of the shared machine.

The table below compares the printed figures of both benches.

| Figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| min_pulse_ps | 124.039 | 124.040 | 123.345 | 123.345 |
| min_pulse_seed | 3 | 3 | 3 | 3 |
| min_pulse_phase_ps | 143.75 | 0.00 | 0.00 | 0.00 |
| min_pulse_en_rising | 0 | 1 | 1 | 1 |
| min_pulse_nominal_ps | 124.609 | 124.612 | 123.716 | 123.716 |
| min_pulse_s1_ps | 124.488 | 124.488 | 124.205 | 124.211 |
| min_pulse_s2_ps | 124.705 | 124.706 | 123.785 | 123.795 |
| min_pulse_s3_ps | 124.039 | 124.040 | 123.345 | 123.345 |
| min_pulse_s4_ps | 124.750 | 124.759 | 123.814 | 123.814 |
| min_pulse_s5_ps | 124.400 | 124.401 | 123.572 | 123.572 |

At every grid point that both benches ran, the shortest pulse is the same to 0.0001 ps in every circuit, from the `gate.dat` files of both runs. The circuit minima moved by up to 0.009 ps at tt and 0.010 ps at ff, because the uniform sweep found them at points that the search does not run (25 ps rising at tt, 143.75 ps falling at ff), 10 to 30 fs below the other points. Under the new rule the uniform sweep's own data give the same seed and phase as the new bench at both corners (seed 3, 0 ps, rising). `python3 benches/gate_bench.py compare --corner tt` gave 0.000 ps between the coarse run and points 0, 9, 16, 25, 32 and 33 run alone.

## 3 Planted fault

The patch `tests/faults/gate_latch_phase.patch` was applied with `patch -p1` to a copy of the same tree, and the bench was run there. The table below gives the results.

| Corner | min_pulse_ps | Seed | Phase | Toggle | CPU |
|---|---|---|---|---|---|
| tt | 61.908 | 5 | 0 ps | rising | 2.28 min |
| ss | 13.663 | 5 | 0 ps | rising | 2.35 min |

Every printed figure equals that of the uniform sweep in the sign-off fault run, and both corners miss the 100 ps limit of `gate_pulse`.

## 4 Not covered

The nominal gate was not run at ss with the new bench, and the fault was not run at ff. Neither `signoff` nor the doubled wire loads (`make wires CORNER=ss CWIRE=0.3e-15 WIRE_BENCHES=gate`) were run.
