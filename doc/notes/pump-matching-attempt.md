# Pump: larger units against threshold mismatch

The pump of spice/cp.sp was redrawn so that threshold mismatch moves its UP and DN currents less. Every source and sink unit of the trim bits is now a stack of four 2-fin devices instead of two 1-fin devices, and the replica leg is drawn as 16 such units (four 32-fin devices a side, 16-fin closed switches) instead of one. A stack of four 2-fin devices has the W/L of the old unit and four times its gate area, so the bias levels stay and the threshold spread per unit halves. The redrawn pump cut the worst-seed mismatch at the loop's trim codes from 13 to 20% to below 4.5% at every corner. The attempt still fails as it stands, because the blocks bench at ff stops on a pump deck that finds no DC solution under KLU for one seed (section 4).

## 1. What was changed

The split of the mismatch was measured first on the old pump. The offsets of benches/mismatch.py for seeds 1 to 10 were applied to one group of cp devices at a time, and benches/decks/cp.sp was run at tt for codes 12 and 13 and for codes 4 and 5 (schematic). The worst mismatch of each group is listed below.

| Devices carrying offsets | Codes 12, 13 | Codes 4, 5 |
|---|---|---|
| All of cp | -19.1% | -32.3% |
| Replica leg (Nr*) | -21.5% | -21.5% |
| Source and sink stacks (Ns*, Nk*) | 8.9% | -15.7% |
| Matching amplifier (Nm* except Nm0*) | -0.8% | -0.9% |
| Steering switches (Nsu*, Nsd*) | 0.2% | 0.1% |
| Reference and its amplifier (Nm0*, Nam*, Nt*) | -0.2% | -0.2% |

The replica and the low bits set almost all of it, so only those devices were redrawn. The unit reference (Nm0a, Nm0b) sets both currents alike and was left at one fin a device. Its lines are also the context of tests/faults/cp_rset_half.patch, which must still apply. A variant with the reference drawn as a stack of four 2-fin devices kept the unit current at code 13 within 1.8% of the old pump at every corner and gave -3.70% at tt (code 13) and 2.39% at ss (code 17) in the trim check, but it was dropped for that reason. It also found no DC solution at ff for seed 2, codes 18 and 19.

Two other variants were run and dropped. A replica of 16 one-fin units alone (two 16-fin devices a side) left the bits' share and gave 10.8% at tt, codes 12 and 13, and 18.9% at codes 4 and 5. A replica of 32 units found no DC solution at ff for seed 8, codes 12 and 13.

## 2. Mismatch under threshold offsets

The worst over seeds 1 to 10 was taken with `python3 benches/mismatch.py blocks` inside the blocks bench (codes 4 to 7 at 0.20, 0.325 and 0.45 V) and with `python3 benches/mismatch.py trim --code CODE` (0.325 V). All figures are from the schematic. The before figures come from the same runs on commit e919b10.

| Corner | Codes 4 to 7, before | Codes 4 to 7, after | Trim code | At the trim code, before | At the trim code, after |
|---|---|---|---|---|---|
| tt | -32.35% (seed 9, code 4, 0.45 V) | -8.39% (seed 5, code 6, 0.45 V) | 13 | 18.59% (seed 6) | -3.85% (seed 4) |
| ss | -26.82% (seed 9, code 4, 0.325 V) | 7.23% (seed 8, code 4, 0.325 V) | 17 | -12.98% (seed 9) | 2.46% (seed 4) |
| ff | -35.92% (seed 9, code 4, 0.45 V) | no result, see section 4 | 19 | -19.68% (seed 9) | -4.47% (seed 10) |

With KLU taken out of a copy of benches/decks/cp.sp, the same mismatch run at ff solved every seed and gave -9.61% (seed 5, code 6, 0.45 V). This is a diagnostic figure and is not the bench's.

The trim runs took 19.3, 17.7 and 31.6 s of CPU before and 30.2, 18.3 and 29.5 s after at tt, ss and ff. The mismatch runs inside the blocks bench took 97.6 and 85.7 s before and 141.4 and 134.6 s after at tt and ss. The diagnostic run at ff without KLU took 156 s.

## 3. Blocks bench

`BENCH_WORKERS=1 make blocks CORNER=C` was run on the redrawn pump and on commit e919b10. Bandwidth, phase margin, relock time and jitter come from the model fitted to the schematic runs, the rest from the schematic. The rows compare as follows.

| Figure | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| f_low_ghz | ≤ 3.0 | 2.312 | 2.312 | 2.452 | 2.452 | 2.042 | 2.042 |
| f_high_ghz | ≥ 4.5 | 6.562 | 6.562 | 6.067 | 6.067 | 6.290 | 6.290 |
| band_overlap_pct | ≥ 30 | 46.39 | 46.39 | 43.48 | 43.48 | 54.45 | 54.45 |
| bandwidth_min_mhz | ≥ 6 | 7.268 | 7.067 | 7.795 | 7.713 | 7.582 | failed |
| bandwidth_max_mhz | ≤ 15 | 10.28 | 9.969 | 10.48 | 10.36 | 11.35 | failed |
| phase_margin_deg | ≥ 50 | 58.53 | 58.36 | 59.01 | 59.10 | 52.72 | failed |
| relock_us | ≤ 2 | 0.356 | 0.356 | 0.368 | 0.368 | 0.436 | failed |
| jitter_ps | ≤ 5 | 3.867 | 3.907 | 4.727 | 4.740 | 3.597 | failed |
| bench_cpu_min | | 11.73 | 13.41 | 11.31 | 12.71 | 15.38 | failed |

Every row passed at tt and ss. The ff run printed the pump, PFD, divider and buffer figures and then stopped in its mismatch runs (section 4).

The blocks bench at ff was also run on a copy of the tree whose benches/decks/cp.sp has no `klu`, as a diagnostic only. It gave bandwidth_min_mhz 7.313, bandwidth_max_mhz 10.88, phase_margin_deg 52.20, relock_us 0.440 and jitter_ps 3.657 (model), and the trim code at N=16 stayed at 19. The run took 17.41 CPU minutes. These figures pass their limits but are not figures of the bench as it stands.

The pump figures of the same runs are listed below. The nominal mismatch is the worst over codes 4 to 31 at 0.20, 0.325 and 0.45 V without offsets.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Icp at code 16 (UP) | 37.89 µA | 36.80 µA | 30.58 µA | 30.31 µA | 50.21 µA | 48.11 µA |
| Nominal mismatch | 0.043% | -0.018% | 1.57% | 2.56% | -0.016% | -0.018% |
| Compliance window | 0.093-0.522 V | 0.092-0.545 V | 0.102-0.464 V | 0.103-0.476 V | 0.088-0.561 V | 0.085-0.596 V |
| pfd_reset_ps | 34.13 | 34.13 | 45.59 | 45.59 | 26.69 | 26.69 |

The unit current fell by 2.9% at tt, 0.9% at ss and 4.2% at ff, because the new units are not drawn like the reference. The trim codes the model picked at tt and ss did not change. The nominal mismatch at ss rose to 2.56% (at 0.20 V), which is within the 5% of the window. The replica draws 16 unit currents instead of one.

## 4. No DC solution at ff

The blocks bench at ff stopped with "cp: codes 4 and up solved at fewer than six points" on seed 2. Gmin and source stepping failed, with singular-matrix warnings at internal nodes of the steering switches (xrest.nsd4a, xup.nsu4a) and of the buffer. The same rendered deck without `klu` solved, so this is the KLU convergence failure of doc/notes/mismatch-cp-klu-ff.md, which the larger pump now meets at the codes the blocks bench runs. A sweep of codes 4 to 31 at tt met it too (seed 7, codes 10 and 11). The replica of 16 one-fin units also failed at ff (seed 9, codes 4 to 7), so the larger replica, not the stacks of the bits, is the likely trigger. This was not isolated further.

The failure is not fixed here. The pump deck solves each pair of codes from a cold start under KLU, and a deck that falls back to the default solver for a failed pair would be needed before this pump can be used.

## 5. Status

spice/cp.sp keeps the earlier pump, because the redrawn one stops the blocks bench at ff. This is the first recorded attempt at the pump's matching under threshold mismatch. The redrawn netlist is described in section 1 and can be drawn again from it.

The redrawn pump was later taken into spice/cp.sp together with a Sparse fallback of the pump deck (doc/notes/pump-matching-second-attempt.md).
