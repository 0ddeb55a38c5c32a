# Band 0 tuned too little at ff, 0.665 V and 125 °C

At ff, 0.665 V and 125 °C with rscale and cscale at 0.8, band 0 is the only band that reaches 3.0 GHz, and the model's cold start at N = 12 ends in fault with cause gain because band 0 counts a gain of 36 in the model fitted there against the pump trim's least of 46 (run blocks-ff-hot-low, doc/notes/band-search-crossings.md). This note gives the cause and three attempts on the ring alone. None of them is kept in spice/, for the reasons given under Status.

All figures come from the schematic. The ring figures are stepped runs of the ring alone (vco_sweep.sp through `band_curves` of benches/ring.py, at 0.20 V, 0.40, 0.50 and 0.60 of vdd and 0.45 V), made with a driver in the build folder that sets the header of each point and takes the cells from a copy of spice/. The driver is not committed. Each run of a few bands took 0.3 to 1.3 CPU minutes on one core. The gain in counts is the count at N = 12 over 1024 reference cycles of 250 MHz at 0.40 of vdd less that at 0.60 of vdd, so 1024 times the frequency step over 3.0 GHz. The overlap of two bands is taken as `measure.band_figures` does, from the frequencies at 0.20 and 0.45 V. The run of the unchanged ring at the crossing gave band 0 the same five frequencies as the table of run blocks-ff-hot-low (2.837 to 3.028 GHz) and a gain of 37.1 counts, or 0.82 GHz/V.

## Cause

The temperature sets most of the loss. Band 0 of the unchanged ring with ff devices and the passives at 0.8 gave the gains in the table below.

| vdd | Temperature | Band 0 at 0.20 V (GHz) | Band 0 at 0.45 V (GHz) | Gain (counts) |
|---|---|---|---|---|
| 0.735 V | -40 °C | 2.594 | 2.208 | 64.7 |
| 0.735 V | 125 °C | 3.020 | 2.818 | 40.6 |
| 0.665 V | -40 °C | 2.546 | 2.129 | 92.6 |
| 0.665 V | 25 °C | 2.662 | 2.337 | 68.3 |
| 0.665 V | 125 °C | 3.028 | 2.837 | 37.1 |

At 0.40 and 0.60 of 0.665 V the base tuning device sees a source-gate voltage of 0.399 and 0.266 V. At 125 °C that span moves its current by only about a factor of 2, against 2.7 at tt and 3.5 at ff. Operating points of one base branch (bias.sp, the fixed-load diode of vco.sp, the 8-fin tuning device, the 12-fin fixed device and the switch at an output of vdd - 0.25 V, and the 56-fin tail at a drain of 0.15 V) gave the tuning currents below, beside those of an lvt device of the same size.

| Point | slvt at 0.40 vdd (uA) | slvt at 0.60 vdd (uA) | slvt ratio | lvt ratio | Fixed device (uA) |
|---|---|---|---|---|---|
| tt | 72.8 | 27.1 | 2.69 | 5.31 | 31.4 |
| ss | 46.7 | 24.4 | 1.92 | 2.82 | 24.8 |
| ff | 111.3 | 31.9 | 3.49 | 9.43 | 39.8 |
| ff, 0.665 V, 125 °C | 77.2 | 39.8 | 1.94 | 2.88 | 37.0 |

The fixed device carries 0.068 to 0.070 of the tail current at all four points, so it is not what differs at the crossing. The running ring shows the same weak control. A copy of the stage with zero-volt sources at the sources of stage 0's base tuning, fixed, floor and cross-coupled devices, of its node capacitor and of its base tail gave the period means below for band 0 (same frequencies as the ring without the sources). The tuning share is the tuning device's current over half the tail current, which is what one side's loads carry on average.

| Point | Tuning share at 0.40 vdd | Tuning share at 0.60 vdd | Tuning change (uA) | Cross-coupled change (uA) | Fixed and floor change (uA) | Tail change | Frequency change |
|---|---|---|---|---|---|---|---|
| tt | 0.448 | 0.188 | -47.7 | +21.8 | +7.1 | -11.5% | -7.2% |
| ss | 0.401 | 0.224 | -26.3 | +9.3 | +4.0 | -10.0% | -6.5% |
| ff | 0.487 | 0.165 | -73.8 | +39.9 | +17.8 | -7.3% | -7.9% |
| ff, 0.665 V, 125 °C | 0.420 | 0.233 | -42.0 | +17.9 | +7.2 | -8.6% | -3.6% |
| ff, 0.665 V, -40 °C | 0.443 | 0.116 | -69.3 | +29.0 | +8.9 | -15.8% | -11.0% |

At the crossing the tuning share falls by 0.19 between the two force levels, against 0.26 at tt and 0.32 at ff, and the cross-coupled device takes up 43% of the tuning current that is lost. So the cause is the tuning device's weak control at 125 °C, where its current changes slowly with the gate over the two force levels.

The ss corner, also at 0.665 V and 125 °C, has the same weak share change (0.18) and still counts 53.4. The ring turns a like change of the load into a smaller change of frequency at the crossing. There the tail falls by 8.6% against 10.0%, the swing of a stage grows by 7.3% against 5.2%, and the node capacitor's charge over the swing falls by 12.0% against 8.0%. The cause of that difference was not isolated. For tt, ss and the crossing, the tail current over the capacitance and the swing follows the frequency change within 0.5%, but at ff it gives -3.1% against -7.9%, so this split is an observation and not a model.

## Attempts

Each attempt edited a copy of spice/vco_stage.sp in the build folder and was run at bands 0, 1, 3 and 4 in one stepped run at each point. Only the two base branches of each stage were changed, so every band moves.

1. The base tuning devices go from 8 to 12 slvt fins and the base fixed devices from 12 to 8 lvt fins.
2. The base tuning devices become lvt at 10 fins, which carry about the slvt device's current at 0.40 of vdd at the crossing with a larger ratio to 0.60 of vdd.
3. The first attempt with the base fixed devices as slvt at 4 fins, which at the crossing carry 14% less than 8 lvt fins while at tt they carry about the same (operating points as above, 20.2 against 23.4 uA and 19.3 against 20.0 uA).

The results are listed in the table below. The band 0 span is from 0.20 to 0.45 V.

| Ring | Point | Band 0 (GHz) | Band 0 gain (counts) | Band 4 gain (counts) | Overlap 0 and 1 | Overlap 3 and 4 | CPU |
|---|---|---|---|---|---|---|---|
| unchanged | ff, 0.665 V, 125 °C | 3.028 to 2.837 | 37.1 | 63.2 | 33.9% | 39.0% | 1.08 min |
| unchanged | tt | 2.403 to 2.123 | 56.9 | 89.8 | 66.5% | 54.6% | 0.50 min |
| unchanged | ss | 2.433 to 2.167 | 53.4 | 80.4 | 72.8% | 52.3% | 0.53 min |
| unchanged | ff | 2.594 to 2.208 | 64.7 | 68.8 | 79.9% | 40.5% | 1.29 min |
| first | ff, 0.665 V, 125 °C | 3.090 to 2.833 | 48.7 | 72.2 | 51.5% | 47.8% | 0.98 min |
| first | tt | 2.512 to 2.113 | 79.1 | 106.7 | 77.4% | 61.4% | 0.60 min |
| first | ss | 2.483 to 2.155 | 64.0 | 94.1 | 78.7% | 60.7% | 0.67 min |
| first | ff | 2.869 to 2.207 | 125.5 | 107.4 | 98.6% | 58.7% | 1.22 min |
| second | ff, 0.665 V, 125 °C | 3.018 to 2.805 | 41.4 | 72.1 | 44.8% | 44.6% | 0.97 min |
| second | tt | 2.391 to 2.077 | 61.3 | 99.0 | 72.7% | 58.1% | 0.55 min |
| second | ss | 2.424 to 2.119 | 63.9 | 92.3 | 78.0% | 56.3% | 0.47 min |
| second | ff | 2.599 to 2.181 | 47.9 | 65.9 | 83.6% | 45.9% | 0.85 min |
| third | ff, 0.665 V, 125 °C | 3.089 to 2.834 | 47.8 | 72.3 | 51.6% | 47.9% | 0.82 min |
| third | tt | 2.514 to 2.123 | 77.3 | 104.8 | 76.8% | 60.8% | 0.46 min |
| third | ss | 2.482 to 2.149 | 64.9 | 95.4 | 79.3% | 60.9% | 0.45 min |
| third | ff | 2.883 to 2.218 | 128.4 | 107.9 | 99.0% | 58.6% | 0.82 min |

Only the first and third attempts bring band 0 at the crossing past 46 counts, by 2.7 and 1.8 counts. The probed run of the first attempt there gave a tuning share of 0.545 at 0.40 of vdd and 0.339 at 0.60 of vdd, a tuning change of -48.5 uA and a frequency change of -4.7%. The second attempt gains at the crossing but loses at ff, where band 0 falls from 64.7 to 47.9 counts. There the lvt device carries 8.6 uA at 0.60 of vdd against 81.2 uA at 0.40 of vdd (8 fins, operating points as above), so most of its tuning lies below 0.40 of vdd. The slvt fixed devices of the third attempt took 0.9 counts from the first at the crossing, so their smaller current there does not help.

The whole ring table of the first attempt (`ring_table` of benches/ring.py, 32 bands at five control voltages, with `measure.band_figures`) gave the figures below, beside those of the unchanged ring. The unchanged ring at the crossing is the table of run blocks-ff-hot-low on commit b7d08f4, whose ring is the one in spice/ now, and the other rows of the unchanged ring were run here (3.36, 3.38 and 5.71 CPU minutes at tt, ss and ff).

| Point | f_low_ghz | f_high_ghz | band_overlap_pct | Unchanged | CPU |
|---|---|---|---|---|---|
| ff, 0.665 V, 125 °C | 2.833 | 7.193 | 47.8 | 2.837, 7.093, 33.9 | 5.57 min |
| tt | 2.113 | 6.204 | 61.2 | 2.123, 6.102, 65.0 | 3.33 min |
| ss | 2.155 | 5.593 | 65.4 | 2.167, 5.495, 57.1 | 3.17 min |
| ff | 2.207 | 6.707 | 58.6 | 2.208, 6.645, 40.7 | 6.04 min |

All four hold range_low, range_high and band_overlap. Band 16 at tt gives 4.185 GHz at 0.35 V against 4.113 GHz, and its slope from 0.28 to 0.42 V rises from 4.04 to 4.52 GHz/V.

## Status

The ring in spice/ is unchanged and crossing_ff_hot_low stays pending. The first attempt moves band 0 at the crossing from 37.1 to 48.7 counts and holds range_low and the overlap in the runs above, but its margin is 2.7 counts, and it was not tried with the trim bench, the blocks bench, mismatch or a cold start. It also raises band 0's gain at ff from 64.7 to 125.5 counts and the tuning gain of every band, which the loop's bandwidth rows at ff and tt would have to absorb. The ring tables, rtl/band_limits.svh and the model's typical set would all have to be made again from new runs before it could be kept. A next attempt should raise the tuning device's control at 125 °C alone, so that the cold corners do not gain as well. A tuning gate offset that follows temperature was not tried.
