# Loop filter: phase margin at the passives crossings

At ss with rscale and cscale at 0.8 the blocks bench's model gave 5.80 MHz and 48.2° at N = 18 (run blocks-ss-passives-low of doc/notes/crossing-runs.md). Two causes were found. The pump's reference amplifier had lost its gain at that crossing, so the unit current was 41% low (doc/notes/cp-reference-headroom.md). And with Icp·R held, the crossover holds while the zero and the pole move with R·C, so at 0.64 of the nominal R·C the zero sits 1.56 times higher against the crossover and the margin falls.

## Filter values

The loop was evaluated for each candidate from the starts of the trim bench (band, unrounded counts, local Kvco and unit current of each start), with every whole count that the bench allows, the trim code of `rtl/pump_trim.sv` at the given TRIM_K, and R, C1 and C2 scaled by the corner's rscale and cscale. The starts come from `make trim` runs at tt, ss and ff and from the same bench with rscale and cscale at 0.8 at ss, all on the pump of the second attempt of doc/notes/cp-reference-headroom.md. The figures are from the model, fitted from schematic runs. For the values of the first row the evaluation gives the bench's own figures to the last digit.

| R, C1, C2 | TRIM_K | tt (MHz, °) | ss (MHz, °) | ff (MHz, °) | ss, R and C at 0.8 (MHz, °) |
|---|---|---|---|---|---|
| 6.0k, 16p, 0.9p | 1434 | 8.39 to 11.01, 59.1 | 7.62 to 10.11, 59.3 | 9.83 to 10.42, 55.6 | 8.23 to 10.75, 53.8 |
| 6.0k, 18p, 0.7p | 1434 | 8.12 to 10.70, 63.0 | 7.39 to 9.92, 63.4 | 9.51 to 10.08, 59.4 | 7.95 to 10.40, 57.6 |
| 6.0k, 20p, 0.9p | 1434 | 8.18 to 10.85, 61.7 | 7.51 to 10.04, 61.2 | 9.47 to 10.07, 59.6 | 7.86 to 10.40, 58.2 |
| 6.0k, 16p, 0.5p | 1434 | 8.07 to 10.50, 63.5 | 7.25 to 9.65, 65.7 | 9.59 to 10.14, 59.0 | 8.08 to 10.45, 56.8 |
| 7.0k, 16p, 0.9p | 1229 | 8.77 to 10.44, 59.5 | 7.62 to 10.07, 58.5 | 9.86, 57.3 | 8.02 to 10.72, 55.9 |
| 5.0k, 26p, 1.3p | 1720 | 8.24 to 10.74, 60.5 | 7.67 to 10.17, 59.1 | 9.37 to 9.88, 59.5 | 7.91 to 10.42, 58.5 |
| 6.0k, 18p, 0.7p | 1500 | 8.97 to 10.70, 63.1 | 7.97 to 10.73, 62.9 | 10.08, 59.8 | 8.46 to 10.40, 58.3 |

The filter is now 6.0k, 18p and 0.7p. C1 at 18p moves the zero from 1.04e7 to 9.3e6 rad/s, and C2 at 0.7p moves the pole from 2.0e8 to 2.5e8 rad/s, so the phase gained at the crossover rises at every R·C. R stays at 6.0k, so the trim codes stay where the unit current puts them. A larger R with a smaller TRIM_K lowers the codes, where the quantisation and the mismatch of the low bits grow. A smaller R with a larger C1 holds the codes higher, but it needs 26p for the same margin, and the force ladder then charges C1 more slowly before each trim window. With 18p the time constant of the ladder and R into C1 grows from 138 to 155 ns at tt, against the 256 ns that a trim window waits.

## Trim target

TRIM_K stays at 1434. With the unit current now at 0.25·vdd/Rset, code 16 gives the plan's 40 µA at 2.5 GHz/V and N = 16, where the filter gives 9.02 MHz and 63.2°. A TRIM_K of 1500 would lift the least bandwidth from 7.39 to 7.97 MHz at ss without moving the greatest, but at 46 counts, the least gain that the trim accepts, it asks for code 32.6, so GAIN_MIN would have to move with it, and the least count at N = 18 on the low bands is close to 48.

## Trim bench

`make trim` at tt, ss and ff, and the same bench with rscale and cscale at 0.8 at ss, gave the figures in the table below on commit 2224d31 (model from schematic runs, N = 16). The before figures are those of the same runs with the filter at 6.0k, 16p and 0.9p, on the pump of commit 2224d31.

| Corner | bandwidth_min_mhz, before | bandwidth_max_mhz, before | phase_margin_deg, before | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_deg |
|---|---|---|---|---|---|---|
| tt | 8.393 | 11.005 | 59.14 | 8.119 | 10.695 | 63.00 |
| ss | 7.624 | 10.110 | 59.28 | 7.394 | 9.919 | 63.43 |
| ff | 9.832 | 10.422 | 55.56 | 9.508 | 10.082 | 59.40 |
| ss, R and C at 0.8 | 8.226 | 10.752 | 53.78 | 7.948 | 10.403 | 57.62 |

At ff with rscale and cscale at 1.2 the trim bench stops in its ring runs with "the frequency at force_mid does not rise over bands [13, 14, 15]", before and after. A stepped run of bands 13 to 18 there read 2.458, 2.519, 2.491, 2.793, 2.728 and 2.784 GHz at 0.3675 V, so the bands are out of order at this crossing and run at about two thirds of their frequency at the ff corner, and the band search has no answer. No trim figure was found at that crossing.
