# Blocks bench CPU time with the present ring

## 1 Where the time goes

The blocks bench (`benches/pll_bench.py blocks`) took 32.08 CPU minutes at tt, 31.11 at ss and 43.19 at ff in the sign-off run of commit f571e84 on this machine. Nearly all of it is ngspice. One blocks run at tt of the same commit was profiled on this machine with `BENCH_WORKERS=2`, beside other benches at a load of 5 to 7, with the user and system time of every ngspice run taken from `os.wait4`. It printed every figure of the sign-off run unchanged and `bench_cpu_min = 34.14`. The table below gives its CPU time by part.

| part | runs | CPU (s) | share |
|---|---|---|---|
| ring kick run (`ring_isf.sp`, 164 kicks, 150 steps a cycle) | 1 | 694 | 34% |
| ring table (`vco_sweep.sp`, 32 bands at 5 vctrl, 4 ps) | 2 | 539 | 27% |
| sensitivity runs (`ring_isf.sp`, stepped run and two supply runs) | 3 | 139 | 7% |
| PFD mismatch seeds (`pfd.sp`) | 10 | 122 | 6% |
| pump mismatch seeds (`cp.sp`, codes 4 to 7) | 10 | 111 | 5% |
| unwanted-mode runs (`vco_mode.sp`) | 3 | 92 | 5% |
| pump, all codes and compliance (`cp.sp`) | 1 | 90 | 4% |
| ring `.noise` runs at 8 bias points (`ring_noise.sp`) | 2 | 78 | 4% |
| ring capacitance runs at 8 bias points (`ring_noise.sp`) | 2 | 70 | 3% |
| divider at 16 GHz (`divider.sp`) | 1 | 35 | 2% |
| placing run (`ring_isf.sp`) | 1 | 20 | 1% |
| PFD (`pfd.sp`) | 1 | 13 | 1% |
| pump, filter, gate, bias and PFD noise decks | 5 | 13 | 1% |
| buffer (`d2s.sp`) | 1 | 7 | 0% |
| all ngspice runs | 43 | 2025 | |

The kick run and the table are limited by their largest step and take 3.5 Newton iterations a time point, 92% of it in device evaluation. Each pair of pump codes in `cp.sp` costs two operating points from scratch (about 450 iterations each with dynamic gmin stepping), one for each level of t0 in the nested sweep, and the three points of each code that follow cost little. The PFD runs spent their first nanosecond at rest.

At ff the table runs at 2 ps (doc/notes/vco-sweep-time-step-ff.md) and took 973 s of CPU in the after-run of section 4. At ff mismatch seed 7 the pump deck's first run under KLU failed codes 4 and 5 after dynamic gmin, true gmin and source stepping, which took 192 s of CPU, before the Sparse run of the pair took 10 s (doc/notes/mismatch-cp-klu-ff.md).

## 2 Changes

Two changes were made. Neither changes a time step, a settling time, a window, a kick, a seed, a code or a voltage of the bench.

1. `pfd.sp` starts its clocks at 0 ns and releases reset at 1 ns, so the edges come at 2 ns and the run stops at 2.5 ns instead of 3.5 ns. The circuit sat at its operating point through the first nanosecond of the old run.
2. The stepped sensitivity run of `benches/ring_noise.py` steps the three supplies (Vddv, Vddb and Vddl) by +1 mV and -1 mV in two more windows after the vctrl windows, with vbn and vctrl held at their base levels. The two supply runs of doc/notes/noise-sensitivity-runs.md, each with its own 3.5 ns lead-in, are no longer made. `ring_isf.sp` takes its three supplies from `supplies.spice`, which holds the same DC lines as before in every other run, so the placing run, the kick run and the jitter check run the same netlist.

The band and reset inputs of `ring_isf.sp` stay at the header's vdd during the supply windows. They drive inverters whose outputs sit at the rails, 1 mV above or below their inputs' high level.

Each change was checked on this machine against runs of the old code at tt and against the sign-off run at ff. The table below gives the figures that the changes touch.

| check | corner | before | after |
|---|---|---|---|
| `pfd.sp` widths (`pfd_reset_s`, `up_width_s`, `dn_width_s`, `edge_to_up_s`), nominal and seeds 1 to 10 | tt | | equal to five digits on all 11 dies |
| `pfd.sp` widths, nominal and seeds 1 to 10 | ff | | equal to five digits on all 11 dies |
| `pfd.sp` CPU, 11 runs | tt | 140 s | 105 s |
| `pfd.sp` CPU, 11 runs | ff | 134 s | 95 s |
| vbn_sensitivity_ghz_per_v | tt | 18.8174 | 18.8174 |
| vctrl_sensitivity_ghz_per_v | tt | -4.6009 | -4.6009 |
| vdd_sensitivity_ghz_per_v | tt | 4.2575 | 4.2587 (+0.03%) |
| vbn_sensitivity_ghz_per_v | ff | 26.4998 | 26.4998 |
| vctrl_sensitivity_ghz_per_v | ff | -3.3183 | -3.3183 |
| vdd_sensitivity_ghz_per_v | ff | 0.6742 | 0.6741 (-0.01%) |
| sensitivity runs CPU, old and new one after the other | tt | 112 s | 57 s |

The supply's two one-sided slopes are 1.18% apart at tt against 1.41% before, because the base and supply windows now come from one run instead of three. The supply is printed only and does not enter the budget (doc/notes/noise-sensitivity-runs.md).

## 3 Cuts looked at and not taken

The cuts in the table below were tried on the tt profile run or on copies of its run folders, and were dropped.

| cut | result |
|---|---|
| 16 kicks a node instead of 20 (132 kicks, about 130 s less) | the 20-kick ISF resampled at 16 phases moved gamma_rms by -4.0% to -0.3% and gamma_dc by -3.4% to +4.3% over the nodes |
| node capacitance at 4 of the 8 bias points (about 35 s less) | q_max moved by +5.9% or -3.2% by node |
| all pump codes in one `dc` sweep of a code source, so that a code starts from the last | every code change fell back to gmin stepping, 162 s for 44 of 96 points against 6.5 s a pair |
| `.options gminsteps=20` in `cp.sp` | 28% fewer iterations, but currents moved in the sixth digit and spice3 gmin stepping failed before source stepping took over |
| `itl1` of 10, 20 or 300 in `cp.sp` | the same 1224 iterations a pair |
| `noopiter` in `cp.sp` | 2.4 times the iterations |
| the eight capacitance analyses of a bias point without `reset` and with `noopac` | equal capacitances, 6.4 s against 4.9 s, every analysis still found its operating point afresh |
| `bypass=1` or `reltol=2e-3` in `vco_sweep.sp` | the same 5394 and 5241 iterations in 6 ns, no gain |
| fewer steps a cycle in the kick run | not run, because the jitter moved by 0.9% from 200 to 150 steps and by 2.6% from 150 to 100 (doc/notes/ring-noise-cost.md) |

The kick run and the ring table alone took 18 to 21 CPU minutes at tt and 25 at ff in the runs of section 4, so the bench cannot reach 15 minutes there without a change to the kicks or to the table's step, settling or windows. Each such change tried so far moved the figures by more than the bench allows, the table entries by 0.05 to 2.9% against the 0.1% of typical_set_diff_pct and the jitter by 0.9 to 2.6% (doc/notes/blocks-bench-cost.md, doc/notes/ring-noise-cost.md).

## 4 CPU time before and after

The after-runs were made on this machine with the changes of section 2 on commit f571e84, tt and ss on two cores each and ff on one, one after the other or two at a time, beside other benches at a load of 5 to 7. CPU times of unchanged runs moved by 10 to 50% between runs with the load (the pump deck took 90 s in the tt profile run, 109 s in the tt after-run and 45 s at ss), so the paired runs of section 2 are the better measure of each change. The table below gives the CPU time by part.

| part | tt profile (s) | tt after (s) | ss after (s) | ff after (s) |
|---|---|---|---|---|
| ring kick run | 694 | 603 | 463 | 513 |
| ring table | 539 | 485 | 413 | 973 |
| sensitivity runs | 139 | 69 | 43 | 76 |
| PFD mismatch seeds | 122 | 92 | 87 | 78 |
| pump mismatch seeds | 111 | 126 | 73 | 268 |
| unwanted-mode runs | 92 | 84 | 66 | 159 |
| pump | 90 | 109 | 45 | 83 |
| ring `.noise` runs | 78 | 55 | 38 | 48 |
| ring capacitance runs | 70 | 67 | 37 | 45 |
| divider | 35 | 31 | 21 | 24 |
| placing run | 20 | 26 | 11 | 15 |
| noise decks | 13 | 12 | 10 | 13 |
| PFD | 13 | 9 | 6 | 6 |
| buffer | 7 | 9 | 6 | 5 |
| all ngspice runs | 2025 | 1778 | 1319 | 2306 |
| bench_cpu_min | 34.14 | 30.16 | 22.25 | 38.80 |

The sign-off run of f571e84 printed bench_cpu_min of 32.08 at tt, 31.11 at ss and 43.19 at ff. The pump mismatch seeds at ff include the 192 s of the failed KLU run of seed 7 (section 1).

Every figure of each after-run equals the sign-off run of the same corner except vdd_sensitivity_ghz_per_v and the detail lines that print it. The table below gives that figure.

| corner | sign-off run | after-run | move |
|---|---|---|---|
| tt | 4.2575 | 4.2587 | +0.03% |
| ss | 4.2238 | 4.2247 | +0.02% |
| ff | 0.6742 | 0.6741 | -0.01% |

typical_set_diff_pct stays 0.0000 at tt, so no parameter of the typical model set moved.

## 5 Runs

    benches/pll_bench.py blocks --corner tt --dir DIR                       (f571e84, profile of section 1)
    benches/pll_bench.py blocks --corner tt --dir DIR                       (after, tt)
    benches/pll_bench.py blocks --corner ss --dir DIR                       (after, ss)
    benches/pll_bench.py blocks --corner ff --dir DIR                       (after, ff)
    benches/mismatch.py blocks --corner ff --dir DIR                        (ff mismatch seeds with the new pfd.sp)

The pairs of `pfd.sp` runs were made on run folders of the bench's `Corner.folder` and `mismatch.seeded` at tt and ff. The sensitivity pairs called `ring_noise.measure_sensitivities` after a placing run at the lock points of the sign-off runs (tt band 16, vctrl 0.375373 V, ff band 13, vctrl 0.37656 V), with the old and new code.
