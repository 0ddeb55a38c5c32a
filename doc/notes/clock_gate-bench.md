# Clock gate bench

## 1 Bench

The `gate` bench (`benches/gate_bench.py`, deck `benches/decks/gate_sweep.sp`) judges row `gate_pulse` of the specification, the shortest high or low pulse at `out` of the transistor clock gate while `gate_en` switches. Under signoff it reads the corner header and the `clock_gate` netlist from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and runs in `$SIGNOFF_DIR`. Outside signoff, `make gate CORNER=tt` builds the same folder from `benches/rundir.py`.

Sections 1 to 6 describe the single run of 40 toggles of commits up to f571e84. The bench now runs each circuit as a coarse run and a refined run over the same grid of phases, described with its results in `doc/notes/gate-bench-phase-search.md`, and `gate_toggles` there counts the toggles of every run and circuit.

The 4.0 GHz clock comes from a 20 ps PULSE source through 100 ohm and a two-inverter buffer (2 and 4 fins). `gate_en` comes from an inverted PULSE source through 100 ohm and a minimum inverter. Each of `clk`, `en` and `out` carries its route load from `spice/pll.sp` (10, 20 and 10 cwire), and `out` also drives 10 fF. The supply ramps from zero over 200 ps, as in `benches/decks/gate.sp`.

One transient per circuit holds 40 toggles of `gate_en`, 1256.25 ps apart, which is five clock periods plus one phase step of 6.25 ps (four periods in the runs of commit af55931 below). The first toggle rises six periods after time zero, and rising and falling toggles alternate. The rising toggles therefore fall at 20 phases from 0 to 237.5 ps after the start of a clock source rising edge, and the falling toggles at the 20 phases between them, from 6.25 to 243.75 ps. Every toggle is checked at `en`, which must cross half the supply in the planned direction within one clock period of its source edge.

A pulse is the time between two successive half-supply crossings of `out`, and it belongs to the toggle whose window (from that toggle to the next one) holds its start. After a rising toggle, `out` must be low at the toggle and must still switch in the last period of the window. After a falling toggle, `out` must end low and stay quiet for the last period of the window. A run that fails, stops early, misses its data file or breaks one of these checks stops the bench with a non-zero exit.

The circuits are the nominal gate and mismatch seeds 1 to 5. Each seed sets `delvtrand` on all 52 devices of the gate, drawn from sigma_vt_fin/sqrt(nfin) with the draw of `benches/mismatch.py`. The two flop instances get their own copies of `clock_gate_flop`, named after the instance, so their offsets differ. Two workers run the six transients, each with one ngspice thread, at a 2 ps largest step (section 4).

The bench prints the following figures.

| Figure | Meaning |
|---|---|
| min_pulse_ps | shortest pulse over all toggles and circuits, judged by `gate_pulse` (at least 100 ps) |
| min_pulse_seed | circuit of that pulse, 0 for the nominal circuit |
| min_pulse_phase_ps | phase of its toggle after the start of a clock source rising edge |
| min_pulse_en_rising | 1 when its toggle rises, 0 when it falls |
| min_pulse_nominal_ps, min_pulse_s1_ps to min_pulse_s5_ps | shortest pulse of each circuit |
| gate_toggles | toggles per run |
| gate_offset_devices | devices that carry an offset in a seeded circuit |
| bench_cpu_min | CPU time of the ngspice runs, printed last |

The shortest pulse of every toggle and circuit is written to `gate_phases.txt` in the run folder.

## 2 Results

The figures below come from the schematic, from `signoff sim signoff/pll.toml gate --corner C` on commit af55931, run one corner after the other. The CPU time is user plus system of the whole command under `/usr/bin/time`, with other simulations running on the machine.

| Corner | min_pulse_ps | Seed | Phase | Toggle | Nominal | s1 | s2 | s3 | s4 | s5 | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 123.94 | 1 | 181.25 ps | falling | 124.60 | 123.94 | 124.61 | 124.84 | 124.50 | 124.76 | 90.8 s |
| ss, 0.665 V, 125 C | 120.53 | 1 | 106.25 ps | falling | 121.58 | 120.53 | 121.71 | 122.33 | 121.45 | 121.82 | 88.2 s |
| ff, 0.735 V, -40 C | 123.69 | 3 | 0 ps | rising | 124.01 | 124.44 | 124.03 | 123.69 | 124.08 | 123.90 | 86.6 s |

The row is met at every corner with at least 20 ps to spare. In every circuit the shortest pulse of each toggle is the half period of the enabled clock less its duty error, and it varies by at most 0.13 ps from one toggle to the next, so the worst phase only marks where that ripple is lowest. The seeds move the shortest pulse by up to 1.05 ps from the nominal circuit, through the duty of the NAND and the driver.

## 3 Combined run against single toggles

`python3 benches/gate_bench.py compare --corner tt` runs the nominal combined transient and then six of its toggles alone (toggles 0, 14 and 28 rising, 7, 21 and 35 falling), each from power-up with the same lead-in and window. The bench fails when a toggle differs by more than 0.1 ps. Because the nominal gate gives a full pulse at every toggle, the same comparison was also run on a copy with the planted fault of section 5, where the shortest pulse of a toggle is a runt. The table below gives the results of commit af55931 at tt, from the schematic.

| Circuit | Step | Rising toggles alone / combined | Falling toggles alone / combined | Largest difference |
|---|---|---|---|---|
| nominal | 2 ps | 124.620 / 124.620 ps | 124.603 / 124.603 ps | 0.000 ps |
| planted fault | 2 ps | 78.098 / 78.098 to 78.168 ps | 44.943 / 44.943 ps | 0.070 ps |
| planted fault | 1 ps | 78.216 / 78.216 to 78.286 ps | 44.821 / 44.821 ps | 0.070 ps |

The 0.07 ps appears only in rising toggles after the first one, at both steps, so it comes from the state that the previous toggles leave in the gate rather than from the step. It lies within the 0.1 ps bound.

## 4 Time step

The nominal circuit was run alone at four largest steps (`python3 benches/gate_bench.py --corner C --seeds "" --step S`, commit af55931, schematic), and the whole bench at 1 ps at tt. The table below gives min_pulse_ps and the CPU time of each run.

| Corner | 0.5 ps | 1 ps | 2 ps | 3 ps |
|---|---|---|---|---|
| tt, nominal | 124.613 ps, 49.5 s | 124.610 ps, 25.8 s | 124.603 ps, 15.0 s | 124.519 ps, 11.2 s |
| ss, nominal | 121.549 ps, 52.5 s | 121.551 ps, 27.5 s | 121.583 ps, 15.2 s | 121.606 ps, 11.6 s |
| ff, nominal | 124.047 ps, 51.7 s | 124.043 ps, 25.7 s | 124.009 ps, 15.0 s | 123.893 ps, 10.9 s |
| tt, whole bench | | 123.947 ps, 156.0 s | 123.935 ps, 90.8 s | |

A 1 ps step moves the figure by at most 0.004 ps against 0.5 ps and a 2 ps step by at most 0.038 ps, both well inside 0.1 ps. A 3 ps step moves it by 0.154 ps at ff, so the bench runs at 2 ps. In a bring-up run of the deck at tt with a 2 ps step, ngspice's `rusage all` counted 23,523 time points over 42.75 ns, close to one per largest step, at 2.9 Newton iterations each, and 92% of the analysis time went to device evaluation. In bring-up runs at tt with a 1 ps step, KLU took 39.5 s of CPU against 30.5 s for the default solver, so the deck keeps the default.

## 5 Planted fault

`tests/faults/gate_latch_phase.patch` swaps the clock phases on the gate latch's pass devices and keeper, so the latch is open while `clk` is high. The second flop's output then reaches the NAND part way through a high phase. The patch was applied to a copy of commit af55931, and `signoff sim signoff/pll.toml gate --corner C` was run there at each corner. The table below gives the schematic figures.

| Corner | min_pulse_ps | Seed | Phase | Toggle | CPU |
|---|---|---|---|---|---|
| tt | 44.36 | 3 | 68.75 ps | falling | 89.4 s |
| ss | 48.89 | 5 | 0 ps | rising | 88.3 s |
| ff | 36.65 | 3 | 243.75 ps | falling | 86.3 s |

Every corner misses the 100 ps limit, so signoff's fault run of row `gate_pulse` fails at each of them. The runts are about 45 ps after a falling toggle and about 78 ps after a rising one at tt.

## 6 CPU time

With the single run of 40 toggles, the bench took 86.6 to 90.8 s of CPU a corner on this machine, and CI ran it six times (three corners, and three more under the planted fault), about 9 minutes in all. Four periods between toggles is the least spacing that keeps a whole high and low pulse and a settled last period in each window at ss, where `out` first rises up to 3.39 periods after a rising toggle and stops up to 2.85 periods after a falling one (sign-off runs of section 2, over all six circuits).

## 7 Not covered

Only the 4.0 GHz clock is swept, the 250 ps period that the row's limit is set from. The figures are from the schematic with estimated wire loads, since no layout exists. The enable phase is stepped at 6.25 ps and not narrowed onto the flop's sampling instant. The metastable case is covered by the bisection in `doc/notes/clock_gate-design.md`.
