# Ring tuning at ff with the passives at 1.2

At ff with rscale and cscale at 1.2 (0.735 V, -40 °C) each ring band fell steeply from vctrl 0.20 to 0.37 V and then flattened, so the trim bench's starts counted gains from 1.04 to 5.24 GHz/V and the trimmed loop at N = 16 gave 2.36 to 15.74 MHz and 48.2° (doc/notes/crossing-runs.md, design review row 62). This note gives the cause, the change tried on the ring and the runs of each attempt. None of the attempts is kept in the design, for the reasons given under Status. All figures are from the schematic. The model figures come from the loop model fitted to the schematic runs of the same bench.

## Cause

The tuning devices had their gates at vctrl, so their current was set by vdd - vctrl and did not follow the tail current, which the bias sets as about 1/rscale. An operating point of the bias with one base branch of a stage (56 tail fins at a drain of 0.15 V, the 8-fin tuning device and the 6-fin cross-coupled device at a drain of vdd - 0.25 V) gave the currents in the table below. The tuning current at vctrl 0.2 V is 0.85 of the tail at ff with the passives at 1.2, against 0.26 to 0.56 at the three corners and the other three crossings, and the cross-coupled device's current is a like share of it.

| Corner | Tail (uA) | Tuning at 0.20 V / tail | Tuning at 0.45 V / tail | Cross-coupled / tail |
|---|---|---|---|---|
| tt | 312 | 0.46 | 0.06 | 0.49 |
| ss | 250 | 0.36 | 0.07 | 0.39 |
| ff | 400 | 0.56 | 0.07 | 0.57 |
| ss, 0.665 V, -40 °C | 267 | 0.39 | 0.01 | 0.47 |
| ff, 0.665 V, 125 °C | 365 | 0.41 | 0.07 | 0.44 |
| ss, rscale 0.8 | 354 | 0.26 | 0.05 | 0.28 |
| ff, rscale 1.2 | 264 | 0.85 | 0.11 | 0.86 |

Stepped runs of the ring alone (vco_sweep.sp through benches/ring.py, bands 0 and 12, vctrl 0.20 to 0.45 V in 50 mV steps) showed the same. At the ff corner band 12 fell from 4.225 to 3.677 GHz and kept its slope to 0.45 V. With the passives at 1.2 it fell from 3.933 to 2.830 GHz by 0.35 V, and then only to 2.635 GHz. There the swing of a stage grew from 0.33 V at 0.20 V to its limit near 0.48 V at 0.35 V, and above that the tuning no longer moved the frequency. The gain at low vctrl came from the tuning devices' large share of the load, so that part of the cause is confirmed. The flat part is not where the tuning devices turn off, because the same flat part stayed when their current was held at a larger floor (see the table of ring variants below).

## Change tried

Each attempt adds a tuning bias to spice/vco.sp. A pair of wide slvt devices, one at vctrl and one at vref (0.42 vdd from a divider), with a resistor Rdeg between their sources and a tail at each source that mirrors vbn, steers its current with vctrl. The vref side feeds a PMOS diode at vtp, and the stages' tuning devices have their gates at vtp in place of vctrl. The tuning current is then a share of the tail current that vctrl sets. Rdeg scales with rscale and the tails with 1/rscale, so the steering range in volts holds over the spread of R. The divider's ratio and Rdeg were chosen from operating points of the bias and the tuning bias alone, so that the tuning current at tt, at ss and at ff, 0.665 V, 125 °C follows the earlier curve within about 0.03 of the tail. The lowest band at that crossing, 2.84 GHz at 0.45 V, has the least margin to range_low. The stage keeps its devices and sizes, and only its tuning gates move to the new port vtp.

The operating points of the new tuning current as a share of the tail, against the earlier one, are listed in the table below (same branch as above).

| Corner | 0.20 V | 0.30 V | 0.40 V | 0.45 V | Earlier 0.20 V | Earlier 0.45 V |
|---|---|---|---|---|---|---|
| tt | 0.405 | 0.287 | 0.113 | 0.045 | 0.457 | 0.060 |
| ss | 0.370 | 0.269 | 0.126 | 0.064 | 0.362 | 0.065 |
| ff | 0.439 | 0.321 | 0.121 | 0.042 | 0.559 | 0.072 |
| ss, 0.665 V, -40 °C | 0.330 | 0.215 | 0.054 | 0.013 | 0.392 | 0.012 |
| ff, 0.665 V, 125 °C | 0.397 | 0.286 | 0.132 | 0.067 | 0.410 | 0.072 |
| ff, rscale 1.2 | 0.510 | 0.347 | 0.107 | 0.030 | 0.847 | 0.109 |

## Ring variants

Each variant below was run on the ring alone at ff with the passives at 1.2, at vctrl 0.20 to 0.45 V in 50 mV steps, on top of the first attempt's tuning bias.

| Variant | Band 12 (GHz) | Outcome |
|---|---|---|
| First attempt's tuning bias | 3.142, 2.985, 2.773, 2.644, 2.638, 2.628 | steep part halved, flat above 0.35 V |
| Cross-coupled devices at 4 fins | 3.176, 3.030, 2.825, 2.735, 2.838, 2.859 | frequency rises again above 0.35 V |
| Cross-coupled pair fed from a 48-fin source at vfix | 3.158, 3.012, 2.808, 2.718, 2.868, 2.922 | frequency rises again above 0.35 V |
| vref at 0.46 vdd | 3.306, 3.192, 2.960, 2.728, 2.620, 2.635 | flat above 0.40 V |
| A tuning floor of 0.11 of the tail | 3.442, 3.302, 3.059, 2.810, 2.662, 2.623 | flat above 0.40 V |

None of them made the top of the window steeper, so the attempts below keep the cross-coupled devices and the first tuning bias's steering.

## Attempts

The attempts were run with the trim bench at ff with the passives at 1.2 (`make crossings CROSSING_BENCHES=trim CROSSINGS=ff-passives-high`, run trim-ff-passives-high) and with `make blocks` at tt, ss and ff (`BENCH_WORKERS=1`, three corners side by side). The first and third attempts' trim runs gave the band curves below at ff with the passives at 1.2, against 3.94, 3.30, 2.74, 2.62 and 2.63 GHz for band 12 before.

| Band | vctrl 0.200 V | 0.294 V | 0.3675 V | 0.441 V | 0.450 V |
|---|---|---|---|---|---|
| 12 | 3.146 | 2.805 | 2.618 | 2.632 | 2.628 |
| 27 | 4.245 | 4.012 | 3.939 | 3.747 | 3.725 |
| 28 | 4.487 | 4.106 | 4.001 | 3.848 | 3.824 |
| 29 | 4.500 | 4.175 | 4.088 | 3.896 | 3.873 |

The first attempt had tails of 8 fins, a pair of 64 fins, a 4-fin diode, Rdeg at 1 kΩ and the divider at 30 and 22 kΩ. The second had tails of 32 fins, a pair of 256 fins, a 16-fin diode, Rdeg at 250 Ω and a 4 pF capacitor on vref. The third is the second without the capacitor and with the divider at 7.5 and 5.5 kΩ. Their figures are listed in the table below, with those of the circuits before the change (tt on this machine beside the other runs, and ss and ff from the sign-off run of commit dd5b40d in CI).

| Figure | Before | First | Second | Third |
|---|---|---|---|---|
| trim bandwidth at ff, rscale 1.2 (MHz) | 2.36 to 15.74 | 7.39 to 8.14 | not run | 10.94 to 11.49 |
| trim phase margin at ff, rscale 1.2 (deg) | 48.2 | 60.40 | not run | 58.20 |
| f_low_ghz tt, ss, ff | 2.123, 2.167, 2.208 | 2.106, 2.166, 2.194 | 2.047, 2.069, 2.162 | 2.106, 2.165, 2.194 |
| f_high_ghz tt, ss, ff | 6.102, 5.495, 6.644 | 6.008, 5.509, 6.514 | 5.918, 5.355, 6.500 | 6.008, 5.510, 6.514 |
| band_overlap_pct tt, ss, ff | 65.02, 57.1, 40.66 | 65.40, 57.78, 35.87 | -15.58, 49.12, 33.07 | 65.46, 58.03, 35.86 |
| bandwidth tt (MHz) | 8.19 to 10.47 | 7.73 to 11.39 | stopped | 7.71 to 11.44 |
| bandwidth ss (MHz) | 8.13 to 10.80 | 6.94 to 12.35 | 7.57 to 12.06 | 6.95 to 11.79 |
| bandwidth ff (MHz) | 9.00 to 11.31 | 7.80 to 11.69 | stopped | 7.79 to 11.68 |
| phase_margin_deg tt, ss, ff | 59.07, 58.76, 54.77 | 58.84, 57.45, 53.11 | stopped, 57.71, stopped | 58.83, 57.94, 53.09 |
| jitter_ps tt, ss, ff | 2.647, 2.933, 1.953 | 4.227, 3.777, 4.378 | stopped | 3.020, 2.967, stopped |
| bench_cpu_min tt, ss, ff | 16.11, 10.79, 15.88 | 15.75, 14.38, 20.69 | stopped | 12.43, 14.71, stopped |

The first attempt met the trim rows at ff with the passives at 1.2, but its jitter rose to 4.23 ps at tt and 4.38 ps at ff, past the 4 ps of jitter_stretch, with jitter_vco_ps at 4.07 and 4.25 ps. The pair, its tails, the diode and the divider reach every tuning device at once, so their noise is not averaged over the stages. At 30 and 22 kΩ the divider alone gave about 14 nV/√Hz at vref, more than the loop filter's resistor.

The second attempt stopped being a fair test of the ring rows. The capacitor on vref settles with a time constant of 51 ns, and the benches start the ring from zero with only vbn set, so vref still rose through the ring table's runs. The table at tt gave a band overlap of -15.58%, and the runs were stopped before the noise budget.

The third attempt holds the ring rows of the first. The jitter at tt is 3.02 ps (jitter_vco_ps 2.80). At ss the first run stopped in the ring's kick run with "ring.dat: time is not strictly increasing". One time point at 88.565 ns was printed twice, because wrdata printed eight digits and ngspice took a step of 0.1 fs there. benches/decks/ring_isf.sp now prints twelve digits (`set numdgt=12`), a change that is kept, and the run at ss was made again. At ff the run stopped after the model rows in the capacitance run of the held ring, with "Transient op failed, timestep too small" at bias points where dynamic and true gmin stepping failed (build/blocks/ff/noise/ring/ring_cap0). The same runs converged on the first attempt's tuning bias, so the larger pair or the lower divider moves the held operating point that doc/notes/ring-noise-operating-point.md describes.

## Status

The ring in spice/vco.sp and spice/vco_stage.sp is the one before these attempts, and the row stays pending as crossing_ff_passives_high after three attempts. The third attempt met the trim bench's rows at the crossing, but with it the blocks bench at ff stopped before its jitter row in the held ring's operating point, the jitter at tt rose from 2.65 to 3.02 ps, and the ring tables, the band limits and the model's typical set would have to be made again with a whole sign-off run that was not made. A fourth attempt should start from the third and mend the held ring's operating point at ff (solver options of the capacitance run, or a smaller pair with the divider kept low).

With the third attempt the trim bench meets its rows at every corner and at the crossings run, as listed in the table below (`make trim CORNER=x` and `make crossings CROSSING_BENCHES=trim`, schematic, model from each bench's pump and ring runs, `BENCH_WORKERS=1`).

| Run | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_deg | bench_cpu_min |
|---|---|---|---|---|
| trim tt | 7.71 | 10.94 | 58.83 | 1.30 |
| trim ss | 11.52 | 12.44 | 57.36 | 1.47 |
| trim ff | 7.79 | 8.36 | 53.09 | 1.55 |
| trim-ss-cold | 7.82 | 9.76 | 59.52 | 2.26 |
| trim-ff-hot-low | 7.21 | 7.53 | 52.00 | 3.09 |
| trim-ss-passives-low | 6.75 | 12.76 | 50.96 | 2.84 |
| trim-ff-passives-high | 10.94 | 11.49 | 58.20 | 5.57 |

Before the change the other three crossings gave 8.39 to 8.50 MHz and 60.2° (ss, 0.665 V, -40 °C), 8.56 to 11.26 MHz and 54.2° (ff, 0.665 V, 125 °C) and 8.63 to 9.15 MHz and 54.3° (ss with the passives at 0.8) on the circuits of commit 80faa77, so with the third attempt their margins are thinner but still held.

At ff with the passives at 1.2 the trim bench ran thirteen bands in nine ring runs, because the committed ring table of ff points it to band 13 and the lock lies on bands 27 to 29 there. The two starts lock at 0.368 V, next to the point at 0.3675 V where band 28's slope changes from 1.45 to 2.09 GHz/V, so the first attempt's run gave 7.39 MHz on the same curve. The lowest bands still flatten above 0.37 V at this crossing, as band 12 above shows, and the cause of that part is not found.

The ring table of the other three crossings was run on its own through `ring.ring_table` of benches/ring.py, with the header of each crossing, so the rows below are those that the blocks bench prints first. The figures before are those of commit de4ae2f (doc/notes/crossing-runs.md).

| Crossing | f_low_ghz | f_high_ghz | band_overlap_pct | Before | CPU |
|---|---|---|---|---|---|
| ss, 0.665 V, -40 °C | 1.668 | 5.203 | 71.88 | 1.666, 5.373, 75.0 | 4.13 min |
| ff, 0.665 V, 125 °C | 2.833 | 7.070 | 34.29 | 2.837, 7.093, 33.9 | 6.83 min |
| ss, rscale 0.8 | 2.695 | 6.362 | 35.46 | 2.603, 6.258, 44.1 | 3.78 min |

All three hold range_low, range_high and band_overlap. The overlap with the passives at 0.8 fell from 44.1 to 35.5%, which leaves the least margin of the three, and its cause was not looked into.

The jitter at tt is 3.02 ps against 2.65 ps before, and at ss 2.97 ps against 2.93 ps. At ff the blocks bench stops before its jitter row. The ring's devices per stage are unchanged and the ring gains five devices and three resistors in all, with no change of time step. The ring core's power in the noise runs rose from 1.673 to 2.043 mW at tt, of which the tuning bias takes about 0.29 mW.

The change moves the band frequencies at the middle force level by a few tenths of a percent at tt (band 16 at 4.125 GHz against 4.113 GHz in rtl/ring_tables/tt.txt), so rtl/ring_tables/tt.txt, ss.txt and ff.txt, rtl/band_table.txt and rtl/band_limits.svh (`make band-table`), model/params_typical.json (`make model-params`), and the results tables of the datasheet and the README would need to be made again from new runs. None of them was regenerated.
