# Pump: larger units against threshold mismatch, second attempt

spice/cp.sp now holds the redrawn pump of doc/notes/pump-matching-attempt.md. Every source and sink unit of the trim bits is a stack of four 2-fin devices, and the replica leg is drawn as 16 such units. The unit reference (Nm0a, Nm0b) stays at one fin a device, so tests/faults/cp_rset_half.patch still applies (2 lines further down). With it the worst-seed mismatch at the loop's trim codes is below 4.5% at every corner, and `make blocks` passes at tt, ss and ff.

## 1. What was changed

The netlist is the one of commit 5713cd0 and was taken over unchanged. The first attempt stopped because benches/decks/cp.sp found no DC solution under KLU at ff for seed 2, codes 6 and 7. The deck now takes a bench parameter `sparse`, and `blockdecks.run_pump` runs every pump sweep of the blocks, loop and mismatch benches. When a run stops with "codes N and up solved at fewer than six points", that pair is run again on its own with `sparse=1`, the codes before it are run again under KLU and the codes after it go on under KLU. A pair that fails under both solvers stops the bench. The fallback is described in doc/notes/mismatch-cp-klu-ff.md and tested with a stand-in for ngspice in tests/test_blockdecks.py.

In the ff run of section 3 the fallback was taken once, for seed 2, codes 6 and 7. No other pair needed it.

## 2. Mismatch under threshold offsets

The worst over seeds 1 to 10 was taken inside the blocks bench (codes 4 to 7 at 0.20, 0.325 and 0.45 V) and with `BENCH_WORKERS=1 python3 benches/mismatch.py trim --corner C --code CODE` at 0.325 V. The trim codes are those the model picked for N=16 in the same blocks runs. All figures are from the schematic. The before figures are those of the runs on commit e919b10 recorded in doc/notes/pump-matching-attempt.md, whose pump is the one this change replaces. They were not run again.

| Corner | Codes 4 to 7, before | Codes 4 to 7, after | Trim code | At the trim code, before | At the trim code, after |
|---|---|---|---|---|---|
| tt | -32.35% (seed 9, code 4, 0.45 V) | -8.39% (seed 5, code 6, 0.45 V) | 13 | 18.59% (seed 6) | -3.85% (seed 4) |
| ss | -26.82% (seed 9, code 4, 0.325 V) | 7.23% (seed 8, code 4, 0.325 V) | 17 | -12.98% (seed 9) | 2.46% (seed 4) |
| ff | -35.92% (seed 9, code 4, 0.45 V) | -9.61% (seed 5, code 6, 0.45 V) | 19 | -19.68% (seed 9) | -4.47% (seed 10) |

The trim runs took 42.9, 28.1 and 34.3 s of CPU at tt, ss and ff. The mismatch runs inside the blocks bench took 163.9, 149.2 and 139.4 s. Codes 4 to 7 stay above 5% at every corner. The model picked trim codes between 12 and 24 for N=12 to 18 in these runs. The figure at the trim code for N=16 is below 5% at every corner, so no further step was taken. The other trim codes were not run.

## 3. Blocks bench

`BENCH_WORKERS=1 make blocks CORNER=C` was run at tt, ss and ff side by side on commit 65faf0c. Bandwidth, phase margin, relock time and jitter come from the model fitted to the schematic runs, the rest from the schematic. The before figures are those of commit e919b10 in doc/notes/pump-matching-attempt.md.

| Figure | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| f_low_ghz | ≤ 3.0 | 2.312 | 2.312 | 2.452 | 2.452 | 2.042 | 2.042 |
| f_high_ghz | ≥ 4.5 | 6.562 | 6.562 | 6.067 | 6.067 | 6.290 | 6.290 |
| band_overlap_pct | ≥ 30 | 46.39 | 46.39 | 43.48 | 43.48 | 54.45 | 54.45 |
| bandwidth_min_mhz | ≥ 6 | 7.268 | 7.067 | 7.795 | 7.713 | 7.582 | 7.313 |
| bandwidth_max_mhz | ≤ 15 | 10.28 | 9.969 | 10.48 | 10.36 | 11.35 | 10.88 |
| phase_margin_deg | ≥ 50 | 58.53 | 58.36 | 59.01 | 59.10 | 52.72 | 52.20 |
| relock_us | ≤ 2 | 0.356 | 0.356 | 0.368 | 0.368 | 0.436 | 0.440 |
| jitter_ps | ≤ 5 | 3.867 | 3.907 | 4.727 | 4.740 | 3.597 | 3.657 |
| bench_cpu_min | | 11.73 | 14.36 | 11.31 | 14.29 | 15.38 | 18.63 |

Every row passes at every corner. The pump figures of the same runs are listed below (schematic). The nominal mismatch is the worst over codes 4 to 31 at the three window points without offsets.

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp at code 16, UP | 36.80 µA | 30.31 µA | 48.11 µA |
| Nominal mismatch | -0.018% | 2.56% | -0.018% |
| Compliance window | 0.092-0.545 V | 0.103-0.476 V | 0.085-0.596 V |

## 4. Not run

The loop bench was not run on the redrawn pump, so the static phase offset under the worst seed is not known yet. tests/faults/cp_rset_half.patch was checked to apply with `patch --dry-run`, but the fault case itself was not run.
