# Blocks bench CPU time

## 1 Where the time goes

The blocks bench (`benches/pll_bench.py blocks`) spends nearly all of its CPU time in ngspice. The model build and the model runs take about 15 s a corner. Every ngspice run of one blocks run at tt on commit fcc65d9 was timed with `/usr/bin/time` through a wrapper on the PATH (`BENCH_WORKERS=1`, schematic, other benches running beside it at a load of 6 to 7). The table below gives the user and system time by part.

| part | runs | CPU (s) | share |
|---|---|---|---|
| ring kick run (`ring_isf.sp`, 164 kicks, 150 steps a cycle) | 1 | 272 | 32% |
| ring table (`vco_sweep.sp`, 32 bands at 5 vctrl, 4 ps) | 1 | 232 | 28% |
| PFD mismatch seeds (`pfd.sp`) | 10 | 80 | 10% |
| unwanted-mode runs (`vco_mode.sp`) | 3 | 56 | 7% |
| pump, all codes and compliance (`cp.sp`) | 1 | 46 | 6% |
| pump mismatch seeds (`cp.sp`, codes 4 to 7) | 10 | 43 | 5% |
| ring `.noise` runs at 8 bias points (`ring_noise.sp`) | 1 | 36 | 4% |
| ring capacitance runs at 8 bias points (`ring_noise.sp`) | 1 | 36 | 4% |
| divider at 16 GHz (`divider.sp`) | 1 | 14 | 2% |
| run that places the kicks (`ring_isf.sp`) | 1 | 9 | 1% |
| PFD (`pfd.sp`) | 1 | 8 | 1% |
| pump, filter, gate and PFD noise decks | 4 | 5 | 1% |
| buffer (`d2s.sp`) | 1 | 3 | 0% |
| all ngspice runs | 36 | 841 | |
| bench_cpu_min | | 856 (14.27 min) | |

The ring decks are limited by their largest step. The kick run and the table run take one time point per step limit nearly throughout (53,976 and 36,771 points), at about 3 Newton iterations a point, so their cost follows the simulated time. The held-ring runs are limited by their operating points, 16 of them at each bias point, each reached by gmin stepping after 20 direct Newton iterations. The PFD runs spend 0.3 s on their operating point and the rest on 3,000 steps of 2 ps, most of them before the edges.

## 2 Changes

The following changes were made. None of them changes a time step, a ring settling time, a window, a kick or a seed.

1. The ring decks `vco_sweep.sp`, `vco_mode.sp` and `ring_isf.sp` use KLU.
2. The capacitance runs of `ring_noise.sp` use KLU, while its `.noise` runs keep Sparse. The bench writes the solver line into `points.spice`.
3. `pfd.sp` runs a 2 ns reference period instead of 4 ns, so the edges come 1 ns after the reset release at 3 ns instead of 5 ns, and stops 0.5 ns after them instead of 1 ns. The run is 3.5 ns instead of 6 ns.
4. At ff the stepped ring runs and the mode runs start at 2 ps (`ring.START_STEP`). In the CI run of commit 9ab3ce7 both table runs and all three mode runs at ff had stopped at 4 ps with a time step too small and were repeated at 2 ps, so the 4 ps try only added CPU time.

Each solver change was checked on a copy of a bench run folder, with both versions run one after the other or side by side. The table below gives the results.

| deck, run | Sparse (s) | KLU (s) | result |
|---|---|---|---|
| `vco_sweep.sp`, first 12 ns of the tt table run | 19.6 | 15.9 | same 3078 time points, stage-0 crossings within 0.1 fs |
| `ring_isf.sp`, tt placing run | 8.7 | 7.0 | same 561 time points, node voltages within 0.11 uV |
| `ring_noise.sp` capacitance, tt points 0 to 3 (CI run) | 16.2 | 10.2 | all 32 capacitances equal to 6 digits |
| `ring_noise.sp` capacitance, ff points 0 to 3 and 4 to 7 (CI run) | 19.6 for points 0 to 3 | 6.8 and 6.4 | 63 of 64 equal to 6 digits, one 2.8e-4 apart |
| `pfd.sp`, tt nominal | 12.4 | 7.8 | same widths to 5 digits |
| `divider.sp` and `d2s.sp`, tt | 14.0 and 3.4 (profile run) | 14.5 and 6.7 | same figures, no gain seen, left on Sparse |

KLU was also taken into `pfd.sp` at first. The after-run at ff then stopped at mismatch seed 4, where KLU found no operating point, in the same way as the pump deck under KLU (doc/notes/mismatch-cp-klu-ff.md). `pfd.sp` therefore keeps the default solver. Its shorter run was checked at tt with that solver on the nominal die and all ten mismatch seeds, and every printed width (`pfd_reset_s`, `up_width_s`, `dn_width_s`, `edge_to_up_s`) was equal to five digits, at 3.6 to 4.6 s a run against 6 to 11 s.

The following cuts were looked at and not taken, because they move figures beyond the numerical scatter. That scatter is about 1e-4 in the ring table (the tt tables of one and of two stepped runs differ by up to 1e-4 away from the joint). The settling and window cuts were read from the tt table run itself, with the windows moved within the saved data.

| cut | largest move of a table entry |
|---|---|
| band settle 0.5 ns instead of 0.7 ns | -1.06% (band 30, 0.20 V) |
| band settle 0.4 ns | -2.85% |
| vctrl settle 0.15 ns instead of 0.25 ns | +0.060% (band 21, 0.20 V) |
| vctrl settle 0.10 ns | +0.130% |
| windows 0.1 ns shorter | -0.052% |

Dropping the reset between the analyses of one held bias point was also tried. Each analysis still went through 20 direct Newton iterations and dynamic gmin stepping, because ngspice starts every operating point afresh, so the capacitance run at ff took no less time. The kick spacing and the settle window were left alone, because shorter windows weaken the settle check (doc/notes/ring-noise-cost.md).

## 3 CPU time before and after

The before figures are those of the clean-clone CI run of commit 9ab3ce7, whose bench code is that of fcc65d9 apart from a refactor. The after-runs were made on this machine with `BENCH_WORKERS=1`, two corners at a time, beside other benches. The tt after-run still had KLU in `pfd.sp`, whose runs take the same time with either solver at that load (3.6 to 4.6 s). The table below gives `bench_cpu_min`.

| corner | CI run of 9ab3ce7 | fcc65d9 on this machine | after | change from CI |
|---|---|---|---|---|
| tt | 13.82 | 14.27 | 11.84 | -14% |
| ss | 13.04 | | 10.95 | -16% |
| ff | 17.71 | | 14.00 | -21% |

The CPU time by part of the after-runs, timed in the same way as section 1, is given in the table below with the tt profile of fcc65d9.

| part | tt before (s) | tt after (s) | ss after (s) | ff after (s) |
|---|---|---|---|---|
| ring kick run | 272 | 241 | 227 | 233 |
| ring table | 232 | 199 | 174 | 331 |
| PFD mismatch seeds | 80 | 38 | 46 | 42 |
| unwanted-mode runs | 56 | 41 | 36 | 57 |
| pump and pump mismatch seeds (`cp.sp`) | 89 | 66 | 57 | 72 |
| ring `.noise` and capacitance runs | 72 | 76 | 71 | 59 |
| PFD | 8 | 4 | 4 | 5 |
| other runs | 31 | 35 | 28 | 30 |
| all ngspice runs | 841 | 700 | 644 | 829 |

The pump runs, which were not changed, fell from 89 to 66 s at tt, so CPU times on this machine move by 20% or more with the load. The paired runs of section 2 are the better measure of each change. The bench does not reach a 30% cut. After the changes the kick run and the ring table still take 60 to 70% of it and the pump deck (`cp.sp`) about 9%.

## 4 Figures before and after

Every figure that the bench prints was compared with the CI run of 9ab3ce7 at the same corner, on the schematic. The table below lists every figure that moved.

| corner | figure | CI run of 9ab3ce7 | after | cause |
|---|---|---|---|---|
| tt | model N=18 line (counts, kvco, bandwidth, margin, lock) | 1070/951, 3.271 GHz/V, 7.660 MHz, 58.80 deg, 21.72 us | 1070/950, 3.273 GHz/V, 7.666 MHz, 58.81 deg, 21.71 us | one table run instead of two (`BENCH_WORKERS=1`), seen in the fcc65d9 run on this machine too |
| tt | jitter_vco_ps | 3.7877 | 3.7876 | KLU in the kick run |
| tt | vco_fom_dbchz | -151.7713 | -151.7714 | KLU in the kick run |
| ff | bandwidth_max_mhz | 11.3486 | 11.3487 | one table run instead of two, or KLU, not separated |
| ff | q_max of ph2p | 18.75 fC | 18.74 fC | KLU in the capacitance runs |

Every other figure and every other line of the ring nodes, the model and the noise budget were equal at all three corners. The tt tables of the fcc65d9 run and the after-run were equal digit for digit. The largest move is 0.08% in the N=18 bandwidth at tt, which the changes do not cause, and the largest move from the changes is the 0.05% in one q_max at ff, which cancels out of the jitter.

## 5 Runs

    CI run of 9ab3ce7: /tmp/ci/build/signoff/pll/spec/blocks/{tt,ss,ff}/command.log (before)
    BENCH_WORKERS=1 benches/pll_bench.py blocks --corner tt   (fcc65d9, profile of section 1)
    BENCH_WORKERS=1 benches/pll_bench.py blocks --corner C    (after, tt, ss and ff)

The per-run CPU times came from `/usr/bin/time -f "%U %S"` around each ngspice call. The paired solver runs were made with ngspice on copies of the run folders, on the schematic.
