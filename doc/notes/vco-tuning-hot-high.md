# Ring tuning at 0.735 V and 125 °C

At the high supply and the hot end together the ring's fine range is too small for the band steps. Neither the three corners nor the earlier crossings reach 0.735 V at 125 °C, so `make crossings` now also runs tt-hot-high (tt devices, passives at 1.0) and ff-hot-high (ff devices, passives at 0.8), both at 0.735 V and 125 °C. All figures here come from the schematic, and the loop figures from the model fitted to the same bench's schematic runs.

## Fault

The runs of commit 8968b4b, whose ring is the one in spice/, gave the figures in the table below (runs blocks-ff-hot-high, blocks-tt-hot-high, trim-ff-hot-high and trim-tt-hot-high).

| Crossing | f_low_ghz | f_high_ghz | band_overlap_pct | Model cold start | Trim bench at N = 16 |
|---|---|---|---|---|---|
| ff, 0.735 V, 125 °C | 2.818 | 7.165 | -7.16 | N = 12 ends in the gain fault on band 1 | stops on a gain of 38 counts |
| tt, 0.735 V, 125 °C | 2.519 | 6.390 | 10.74 | N = 12 ends in the gain fault on band 3 | 7.48 to 8.15 MHz, 58.7 deg |

At ff, bands 2 and 3 spanned 139 and 134 MHz over vctrl 0.20 to 0.45 V against steps of about 157 MHz, and band 1 counted a gain of 27.5 at N = 12.

## Cause

The tuning devices were slvt only. With ff devices at 125 °C their threshold is so low that at 0.735 V they stay in strong inversion over the whole window (a source-gate voltage of 0.285 to 0.535 V), so their current changes by only about a factor of 2 between the two force levels and a band moves by about ±2%. An lvt device of the same size still turns off near the top of the window there.

## Attempts

Each attempt changed the load branches of a copy of spice/vco_stage.sp in a separate work tree, and every branch was changed in proportion (base, bit 4, bit 3 and bit 2). Ring-alone runs used `band_curves` of benches/ring.py with the crossing's header, and the trim and blocks benches ran through `signoff sim` on the copy. Counts are at 0.40 and 0.60 of vdd over 1024 reference cycles.

| Attempt | Tuning devices | Fixed devices | Outcome |
|---|---|---|---|
| 1 | slvt at twice the fins | half | ff, 0.735 V, 125 °C: overlap 38.5%, gain 51 counts at N = 16. tt: model bandwidth 6.15 to 6.43 MHz, and the noise budget stopped because the two vctrl slopes differed by 7.0% against 5% |
| 2 | slvt at 1.5 times the fins | half | ff, 0.735 V, 125 °C: gain 47.4 counts at N = 16, 1.4 above the least. ff: trim bench 7.26 to 12.19 MHz and 52.1 deg |
| 3 | lvt at twice the fins in place of slvt | unchanged | ff, 0.735 V, 125 °C: least overlap 42.4% over bands 0 to 5. ff: band 0 fell by 45 MHz from 0.3675 to 0.441 V against 308 MHz over the step below, so the top of the window was flat |
| 4 | slvt and an lvt device of the same fins side by side | half | the blocks bench met every row at tt and ss and at 0.735 V and 125 °C with tt devices, and the ring and model rows with ff devices there (that run was stopped before its noise budget), but the ring table at ss, 0.665 V and -40 °C stopped with band 1 at 0.45 V in a bunched mode (stage-1 lag 0.057 cycle against 0.125) |
| 5 | as 4, slvt at 1.5 times the fins | half | tt: trim bench 6.17 to 12.94 MHz |
| 6 | as 4 | unchanged | ss, 0.665 V, -40 °C: band 1 at 0.45 V bunched as in 4 (lag 0.061). ff, 0.735 V, 125 °C: gain 71.0 counts at N = 16 |
| 7 | as 4 | three quarters | met the rows at both hot-high crossings, see Attempt 7 below |

The slvt devices at twice the fins (attempts 1 and 2) raised the gain everywhere, but at tt the curve became steep at the top of the window and flat at the bottom, so the local gain at the lock point fell below the counted chord and the bandwidth dropped towards 6 MHz. The lvt devices alone (attempt 3) tune at 125 °C but turn off below 0.45 V when cold. The pair of flavours keeps the slvt device's tuning at the cold top of the window and adds the lvt device's at the hot end. With the fixed devices at half or at their full size, band 1 at ss, 0.665 V and -40 °C started in a bunched mode at 0.45 V, and at three quarters the whole ring table there passed the mode check on every band. The cause of that difference was not isolated. Attempt 6 also counted more gain at ff, 0.735 V and 125 °C than attempt 4 with its larger fixed load, so the tuning share alone does not explain the hot-end gain.

## Attempt 7

The seventh ring has an lvt tuning device of the slvt device's fins beside it in every load branch, and its fixed devices at three quarters of their earlier fins (9, 21, 10 and 4 for the base and bits 4, 3 and 2), on commit 3437378. For it the ring tables, `rtl/band_table.txt`, `rtl/band_limits.svh` (`make band-table`, drawn then over the six crossings) and `model/params_typical.json` (`make model-params`) were made again from it. The blocks bench at the corners and the crossings gave the figures in the table below (`make model-params`, `make blocks` and `make crossings`, each with `BENCH_WORKERS=1` on a machine running about eight benches at once). The blocks run with ff devices at 0.735 V and 125 °C stopped in the noise budget, where the kick run's lead-in still scattered 3.19 fs at 300 steps a cycle against 3 fs. A copy of the ring noise bench that allowed a third kick run at 600 steps (commit 922ac3c) took the bench past its 60 minutes, so that change was taken back (commit c40c96a), and the jitter at this crossing is not known.

| Run | f_low_ghz | f_high_ghz | band_overlap_pct | Bandwidth (MHz) | Margin (deg) | jitter_ps |
|---|---|---|---|---|---|---|
| tt | 2.108 | 6.417 | 69.37 | 7.96 to 11.22 | 58.97 | 2.328 |
| ss | 2.158 | 5.804 | 68.19 | 7.53 to 11.52 | 58.17 | 2.613 |
| ff | 2.202 | 6.982 | 70.29 | 7.38 to 9.56 | 52.34 | 1.718 |
| ss, 0.665 V, -40 °C | 1.634 | 5.793 | 84.88 | 7.67 to 10.79 | 58.77 | 3.245 |
| ff, 0.665 V, 125 °C | 2.832 | 7.410 | 55.89 | 7.54 to 12.36 | 52.63 | 1.951 |
| ss, passives at 0.8 | 2.559 | 6.550 | 67.09 | 7.90 to 11.46 | 53.27 | 2.178 |
| tt, 0.735 V, 125 °C | 2.525 | 6.653 | 46.25 | 7.84 to 12.21 | 58.78 | 1.987 |
| ff, 0.735 V, 125 °C | 2.818 | 7.424 | 42.86 | 9.13 to 11.65 | 54.91 | not finished |
| ff, passives at 1.2 | 1.493 | 7.047 | 93.76 | 2.34 to 17.60 | 48.03 | stopped |

The logic bench's case reach_top_band_short could not be built on the seventh ring's typical set, because slowing the whole ring until its top band fell short at 0.35 of vdd took band 0 below its count range. Commit ef338a9 built it instead with the top band at its range floor and a tuning slope set for the reach, and `make logic` then passed its 49 cases. That change went back with the ring.

The model's cold start locked at N = 12, 14, 16 and 18 in every run but the last. With ff devices at 0.735 V and 125 °C it took band 0 at N = 12 with a gain of 92 counts, band 4 at N = 14 with 77, band 7 at N = 16 with 53 and band 11 at N = 18 with 64, so the least is 7 counts above the trim's least of 46. With ff devices at 0.665 V and 125 °C the cold start at N = 12 locked on band 0 with 59 counts, where the ring in spice/ ends in the gain fault.

The trim bench met its rows at the corners and at five crossings, 7.23 to 12.36 MHz and at least 53.9 deg. With ff devices and the passives at 1.2 it stops, because the frequency at force_mid falls from band 12 (2.963 GHz) to band 13 (2.951 GHz). At that crossing each band falls steeply from 0.20 to about 0.37 V and then flattens, and at low vctrl a band with more tail current runs slower, so the lvt devices, which add most of their current at low vctrl when cold, make the crossing worse than before (the blocks bench gave 14.36 to 17.19 MHz and 52.4 deg on the earlier ring). It stays on the pending list as crossing_ff_passives_high. A next attempt there should make the tuning current follow the tail, as the attempts of doc/notes/vco-tuning-passives-high.md began to, and keep both flavours.

At the corners the least bandwidth fell from 8.13 to 7.38 MHz and the least phase margin from 54.77 to 52.34 deg (ff), against the sign-off run of commit d896233, and the jitter fell at every corner (2.65, 2.93 and 1.95 ps before). The lvt devices add 32 devices to the ring.

## Status

The ring in spice/ is the one before these attempts, and the rows at 0.735 V and 125 °C stay pending as crossing_tt_hot_high and crossing_ff_hot_high. The seventh ring met every row that was printed at the corners and at both hot-high crossings, but it made the crossing with ff devices and the passives at 1.2 worse, its noise budget at ff, 0.735 V and 125 °C did not finish, and it costs more simulation time.

The cost was first judged from runs on different days. The blocks bench at ff took 40.88 CPU minutes in `.ci/run` on a clean clone of commit ef338a9 against 20.70 on commit deecba7, and the loop run at tt took 8.04 CPU s a simulated ns against 3.98, so the whole run looked set to pass the two hours that CI allows, and the circuits of commit 808a61d were put back in the commit that follows c40c96a. The machines of those runs differed in speed. On one machine, one run after the other, `pll_bench.py timing --corner tt --stop-ns 70` took 11.95 CPU s a simulated ns on commit ea2d805 (the ring in spice/) and 15.52 on commit ef338a9 (the seventh ring), so the seventh ring costs the loop deck about 1.30 times as much. The first run shared the machine with a flow run for part of its time and the second ran alone, so the ratio may be somewhat larger. On that machine the blocks bench at tt of commit ea2d805 took 27.69 CPU minutes, against 14.19 in the CI run of commit deecba7.

A next attempt should start from the seventh ring, mend the passives-at-1.2 crossing that it made worse and the noise budget's lead-in at ff, 0.735 V and 125 °C, and take back part of the 30% that the lvt devices add to the loop deck.
