# Loop filter: phase margin at the passives crossings

At ss with rscale and cscale at 0.8 the blocks bench's model gave 5.80 MHz and 48.2° at N = 18 (run blocks-ss-passives-low of doc/notes/crossing-runs.md). Two causes were found. The pump's reference amplifier had lost its gain at that crossing, so the unit current was 41% low (doc/notes/cp-reference-headroom.md). And with Icp·R held, the crossover holds while the zero and the pole move with R·C, so at 0.64 of the nominal R·C the zero sits 1.56 times higher against the crossover and the margin falls.

## Filter values

The loop was evaluated for each candidate from the starts of the trim bench (band, unrounded counts, local Kvco and unit current of each start), with every whole count that the bench allows, the trim code of `rtl/pump_trim.sv` at the given TRIM_K, and R, C1 and C2 scaled by the corner's rscale and cscale. The starts come from `make trim` runs at tt, ss and ff and from the same bench with rscale and cscale at 0.8 at ss, all on the pump of commit 2224d31. The figures are from the model, fitted from schematic runs. Each cell gives the least and greatest bandwidth in MHz and the least phase margin in degrees. For the values of the first row the evaluation gives the bench's own figures to the last digit.

| R, C1, C2 | TRIM_K | tt | ss | ff | ss, R and C at 0.8 |
|---|---|---|---|---|---|
| 6.0k, 16p, 0.9p | 1434 | 8.39 to 11.01, 59.1 | 7.62 to 10.11, 59.3 | 9.83 to 10.42, 55.6 | 8.23 to 10.75, 53.8 |
| 6.0k, 18p, 0.7p | 1434 | 8.12 to 10.70, 63.0 | 7.39 to 9.92, 63.4 | 9.51 to 10.08, 59.4 | 7.95 to 10.40, 57.6 |
| 6.0k, 20p, 0.5p | 1434 | 7.79 to 10.24, 66.6 | 7.07 to 9.49, 67.7 | 9.16 to 9.71, 62.9 | 7.67 to 10.02, 61.1 |
| 6.0k, 20p, 0.9p | 1434 | 8.18 to 10.85, 61.7 | 7.51 to 10.04, 61.2 | 9.47 to 10.07, 59.6 | 7.86 to 10.40, 58.2 |
| 7.0k, 16p, 0.9p | 1229 | 8.77 to 10.44, 59.5 | 7.62 to 10.07, 58.5 | 9.86, 57.3 | 8.02 to 10.72, 55.9 |
| 5.0k, 26p, 1.3p | 1720 | 8.24 to 10.74, 60.5 | 7.67 to 10.17, 59.1 | 9.37 to 9.88, 59.5 | 7.91 to 10.42, 58.5 |
| 6.0k, 18p, 0.7p | 1500 | 8.97 to 10.70, 63.1 | 7.97 to 10.73, 62.9 | 10.08, 59.8 | 8.46 to 10.40, 58.3 |

A larger C1 moves the zero down and a smaller C2 moves the pole up, so the phase gained at the crossover rises at every R·C. R stays at 6.0k, so the trim codes stay where the unit current puts them. A larger R with a smaller TRIM_K lowers the codes, where the quantisation and the mismatch of the low bits grow. A smaller R with a larger C1 holds the codes higher, but it needs 26p for the same margin.

## First step: 18p and 0.7p

With 6.0k, 18p and 0.7p (commit 2224d31) the trim bench gave the figures of the second row, and `make blocks` at tt, ss and ff and the blocks bench at ss with rscale and cscale at 0.8 gave the rows in the table below (model, N = 12 to 18).

| Corner | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_deg | relock_us | jitter_ps |
|---|---|---|---|---|---|
| tt | 8.053 | 10.691 | 62.98 | 0.492 | 3.743 |
| ss | 7.881 | 10.274 | 63.20 | 0.436 | 4.119 |
| ff | 8.242 | 14.184 | 58.04 | 0.424 | 3.523 |
| ss, R and C at 0.8 | 8.343 | 10.004 | 58.18 | 0.364 | 3.830 |

At ff and N = 12 the model locked on band 8 at 0.3635 V, where the local gain is 2.83 GHz/V against the 1.87 GHz/V of the chord that the trim counts, and trim code 15 gave 14.18 MHz, 0.82 MHz under the limit. The same start gives 14.60 MHz with the old filter and 13.62 MHz with 20p and 0.5p.

## Second step: 20p and 0.5p

The filter is now 6.0k, 20p and 0.5p (commit 1552a1e). The zero is at 8.3e6 rad/s and the pole at 3.4e8 rad/s, against 1.04e7 and 2.0e8 rad/s before. The least margin to the bandwidth limits over the runs above rises from 5.8% to about 10%, and the least phase margin from 57.6° to 61.1°. The time constant of the force ladder and R into C1 grows from 138 to 172 ns at tt, against the 256 ns that a trim window waits after a force step, so the model's counts settle a little later than before.

`make trim` at tt, ss and ff, and the same bench with rscale and cscale at 0.8 at ss, gave the figures in the table below (model from schematic runs, N = 16). The before figures are those of the same runs with the filter at 6.0k, 16p and 0.9p, on the pump of commit 2224d31.

| Corner | bandwidth_min_mhz, before | bandwidth_max_mhz, before | phase_margin_deg, before | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_deg |
|---|---|---|---|---|---|---|
| tt | 8.393 | 11.005 | 59.14 | 7.795 | 10.238 | 66.64 |
| ss | 7.624 | 10.110 | 59.28 | 7.070 | 9.492 | 67.67 |
| ff | 9.832 | 10.422 | 55.56 | 9.164 | 9.712 | 62.91 |
| ss, R and C at 0.8 | 8.226 | 10.752 | 53.78 | 7.669 | 10.019 | 61.10 |

`make blocks` at tt, ss and ff and the blocks bench at ss with rscale and cscale at 0.8, all on commit 1552a1e, gave the rows in the table below (model, N = 12 to 18, jitter from the model over schematic noise runs). Every row of the blocks bench passed in each of the four runs.

| Corner | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_deg | relock_us | jitter_ps |
|---|---|---|---|---|---|
| tt | 7.731 | 10.235 | 66.61 | 0.500 | 3.621 |
| ss | 7.532 | 9.840 | 67.50 | 0.348 | 3.963 |
| ff | 7.952 | 13.621 | 61.53 | 0.424 | 3.429 |
| ss, R and C at 0.8 | 8.048 | 9.638 | 61.66 | 0.364 | 3.734 |

The model's start at N = 16 is one of the trim bench's starts at each of the four, with the same band and code.

## Trim target

TRIM_K stays at 1434. With the unit current now at 0.25·vdd/Rset, code 16 gives the plan's 40 µA at 2.5 GHz/V and N = 16, where the filter gives 8.64 MHz and 66.9°. A TRIM_K of 1500 would lift the least bandwidth by about 8%, but at 46 counts, the least gain that the trim accepts, it asks for code 32.6, so GAIN_MIN would have to move with it, and it would raise the ff case at N = 12 towards 15 MHz in the same proportion.

## Fast devices with passives at 1.2

At ff with rscale and cscale at 1.2 the trim bench stops in its ring runs with "the frequency at force_mid does not rise over bands [13, 14, 15]", with the old filter and the new. A stepped run of bands 13 to 18 there read 2.458, 2.519, 2.491, 2.793, 2.728 and 2.784 GHz at 0.3675 V, so the bands are out of order at this crossing and run at about two thirds of their frequency at the ff corner, and the band search has no answer. No trim figure was found at that crossing.

## Load on vctrl

An AC run of the node vctrl at tt with bias, ring (band 16, not started) and pump (code 16, both switches open) on it and no filter gave 8.4 fF from 10 MHz to 1 GHz (`build/cnode`, schematic). The ring's tuning gates and the pump's output add little small-signal load beside C2, so the 1 to 2 pF that the loop bench reads from its first pump pulse is not a linear capacitance on the node. The running ring was not measured.

## Back to 16p and 0.9p

The transistor loop under the logic at tt, on the doubled ring and the redrawn bias and pump with 20p and 0.5p (loop bench on commit 1d948c0), still moved 46 ps from its lock point when the logic declared lock, and the bench failed it with "error never settles within 2e-11". The error had fallen from a 400 ps excursion at the release with a time constant near 150 ns, slower than with 16p, because the zero sits lower and the margin of 66.6° leaves a slow pole-zero tail. The filter went back to 6.0k, 16p and 0.9p, whose row in the table above holds 53.8° at ss with R and C at 0.8 on the pump with headroom. The loop at tt with it settled to a flat error within the run (commit de4ae2f), which leaves the pump's offset at tt as the figure to mend (doc/notes/loop-tt-static-offset.md).
