# Blocks bench at the crossings of the ranges

The blocks bench, which is the shortest bench of every block, was run once at each of the four crossings that the specification's ranges allow and the corners do not reach (`make crossings`). Each run is `signoff sim signoff/pll.toml blocks` at the named corner with the listed parameters changed through `--at`. The results are in doc/crossings.rst, and the outcomes are listed in the table below. The runs at ss and -40 °C and at ff with the passives at 1.2 first stopped in the ring table, and after the ring table's window was mended (doc/notes/bench-ring-window.md) they were run again at commit 0aaaf7c. The other two runs are those of commit ed0585d and were not run again. Since that commit the blocks bench also runs the mismatch seeds and the noise budget, and on commit 0aaaf7c the noise budget stops the bench because benches/ring_noise.py is missing (doc/notes/wire-load-runs.md). Neither of the two runs made again reached that point.

| Run | Devices | vdd | Temperature | rscale, cscale | Outcome |
|---|---|---|---|---|---|
| blocks-ss-cold | ss | 0.665 V | -40 °C | 1.2 | ring rows printed, then failed in the pump deck at trim codes 28 and 29 |
| blocks-ff-hot-low | ff | 0.665 V | 125 °C | 0.8 | range_low and band_overlap missed, then failed in the model's cold start at N = 12 |
| blocks-ss-passives-low | ss | 0.665 V | 125 °C | 0.8 | completed, bandwidth_low and phase_margin missed |
| blocks-ff-passives-high | ff | 0.735 V | -40 °C | 1.2 | ring rows printed, then failed in the model's cold start at N = 12 |

## Slow and cold, and fast with high passives: band 0 was slower than the ring table's window

In the first runs both stopped in the ring table, with "band 0 at 0.399 V: no full period in the window" at ss and -40 °C and "band 0 at 0.441 V: no full period in the window" at ff with rscale and cscale at 1.2. The ring table gave each step of the lowest eight bands a 0.65 ns window, which holds a whole period only for periods under 0.58 ns, and band 0 was slower than that at both crossings. doc/notes/bench-ring-window.md gives the cause and the fix, under which a step without a full period is run again with a longer window.

In the second runs the ring table was measured at both crossings. The lowest frequency held the 3.0 GHz of range_low, the highest held the 4.5 GHz of range_high, and the overlap held its 30%, as listed in the table below. At ss and -40 °C one step was run again (band 0 at 0.399 V, a period of 609 ps seen in the first window). At ff with the passives at 1.2 eighteen steps were, from band 0 at 0.45 V (741 ps) to band 11 at 0.45 V (483 ps), bands 8 to 11 among them because their 0.5 ns windows were also too short. Its run of the steps stopped at 4 ps with a time step too small and went through at 2 ps, like the table runs at ff.

| Run | f_low_ghz | f_high_ghz | band_overlap_pct | Steps run again | Total CPU |
|---|---|---|---|---|---|
| blocks-ss-cold | 1.587 | 5.145 | 82.27 | 1, in a 4.05 ns run at 4 ps | 5.72 min |
| blocks-ff-passives-high | 1.348 | 5.886 | 90.64 | 18, in a 28.4 ns run at 2 ps | 11.40 min |

## Slow and cold: the pump deck fails at trim codes 28 and 29

At ss, 0.665 V and -40 °C the pump deck (`benches/decks/cp.sp`) stopped after codes 0 to 27 with "cp: codes 28 and up solved at fewer than six points". The DC sweep of the pair 28 and 29 ended with "Timestep too small; vtune = 0.2: vt0 = 0: trouble with node lo" and "dc simulation(s) aborted". The bench therefore stopped before the PFD, the divider and the model rows. The first and the second run failed alike. Codes 28 to 31 are in use, so the pump at its highest codes, or the deck's DC sweep, has no solution at this crossing. No circuit or deck was changed, and the cause has not been looked into.

On commit 89b3b04 the run blocks-ss-cold solved every pump code, codes 2 and 3 and codes 24 and 25 under Sparse, and then the buffer deck ran, which had found no operating point at this crossing on commit 466beb3 (doc/notes/d2s-operating-point-cold.md). The bench stopped in the model's cold start at N = 12 with band 0 in fault.

## Fast with high passives: the model's cold start at N = 12 ends in fault

At ff with rscale and cscale at 1.2 the pump, the PFD and the divider rows were measured (compliance 0.075 to 0.570 V, PFD reset 26.7 ps, divider capped at 16 GHz), and then the bench stopped with "model cold start at N = 12 did not lock (band 1, trim 16, fault True)". The ring table at this crossing differs from those of the three corners in two ways. Band 0 falls from 2.759 GHz at 0.20 V to 1.348 GHz at 0.45 V, about 5.6 GHz/V, against 2.647 to 2.042 GHz at the ff corner, and within each group of four bands the order is reversed at 0.20 V (bands 0 to 3 at 2.759, 2.731, 2.713 and 2.679 GHz) while it is in order at 0.45 V. The model's band search was not traced, so which of these ends the cold start in fault is not known. The rows bandwidth, phase_margin and relock have no figure at this crossing. No circuit was changed.

## Fast, hot and low supply: the lowest band misses 3.0 GHz

The run printed f_low_ghz = 3.305, f_high_ghz = 8.031 and band_overlap_pct = 3.906, then stopped with "model cold start at N = 12 did not lock (band 0, trim 16, fault True)". At 0.665 V and 125 °C the fast devices run the ring faster than at the ff corner itself (0.735 V, -40 °C, lowest frequency 2.04 GHz). Band 0 tunes from 3.305 to 3.462 GHz and band 1 from 3.456 to 3.655 GHz, so the lowest band stays above the 3.0 GHz of range_low and the two lowest bands share only 3.9% of a span against the 30% of band_overlap. The fine range of band 0 is about ±2.3% of its centre, against ±4.1% or more at the three corners. Because no band reaches 3.0 GHz, the model's band search at N = 12 ends on band 0 with its count out of range and raises fault. The ring's lowest bands are the block with too little margin at this crossing. No circuit was changed.

## Slow devices with passives at 0.8: the loop's damping

The run completed. The ring rows held (f_low_ghz = 2.671, f_high_ghz = 6.463, band_overlap_pct = 43.09), and relock took 0.468 µs. The model gave bandwidth_min_mhz = 5.800 against at least 6 MHz and phase_margin_deg = 48.22 against at least 50°, both at N = 18 (band 15, trim code 16, lock point 0.325 V, local gain 2.73 GHz/V). The other ratios gave 50.6° to 51.2° and 6.6 to 6.9 MHz. The pump's unit current scales as 1/rscale, so the damping of the loop scales as the square root of rscale times cscale, and at 0.8 it is two thirds of the ss corner's. At N = 18 the lock point also lies where the local gain is close to the chord gain that the pump trim counts (about 1.0 of it, against about 1.3 at the ss corner), so the trim sets less bandwidth. The pump trim and the filter, which set the loop's damping, are the blocks with the thin margin. At the ff corner, which has the same passives, the phase margin is already the least of the corners (52.7°). No circuit was changed.

## Rerun on the redrawn bias, ring and pump

On commit de4ae2f (junction areas, the filtered and compensated bias, the doubled ring with source-switched tails, the pump reference with headroom and the filter at 6.0 kΩ, 16 pF and 0.9 pF) the four runs of `make crossings` gave the figures in the table below (schematic). Every ring and pump row held at every crossing. Each run then stopped in the model's cold start at N = 12 with "did not lock (band 0, trim 16, fault True)", so no model or noise row was printed.

| Run | f_low_ghz | f_high_ghz | band_overlap_pct | pump_unit_error_pct | pfd_reset_ps | CPU |
|---|---|---|---|---|---|---|
| blocks-ss-cold | 1.666 | 5.373 | 75.0 | -0.47 | 57.0 | 6.4 min |
| blocks-ff-hot-low | 2.837 | 7.093 | 33.9 | -0.71 | 46.4 | 9.7 min |
| blocks-ss-passives-low | 2.603 | 6.258 | 44.1 | -3.01 | 66.3 | 5.8 min |
| blocks-ff-passives-high | 1.496 | 5.587 | 87.5 | 1.43 | 36.3 | 10.4 min |

The band search rejects a count outside the band's expected range, and the ranges are the least and greatest band-0 frequency of the tt, ss and ff ring tables with a 15% margin (2.24 to 2.32 GHz at band 0 before the margin). At the crossings band 0 runs from 1.50 GHz (ff with the passives at 1.2) to 2.84 GHz (ff, 0.665 V, 125 °C), outside those ranges, so the ring is reset three times and the search ends in fault. A table that took the four crossing ring tables in as well (band 0 from 1.5 to 3.0 GHz) made the logic bench's case out_of_reach_2pct end without a fault, so it was not kept. The count ranges and the reach check need to be drawn again together.

## Trim bench at the four crossings

`make crossings CROSSING_BENCHES=trim` was run on the circuits of commit 80faa77 (the dump buffer drawn again; schematic, model from this bench's pump and ring runs). Three crossings meet the trimmed loop's rows:

- ss-cold: 8.39 to 8.50 MHz and 60.2 deg.
- ff-hot-low: 8.56 to 11.26 MHz and 54.2 deg.
- ss-passives-low: 8.63 to 9.15 MHz and 54.3 deg.

ff-passives-high misses all three rows: the bandwidth runs from 2.36 to 15.74 MHz and the margin is 48.2 deg. There, with rscale and cscale at 1.2, each ring band falls steeply from 0.20 to 0.37 V and then flattens. Band 12, for example, reads 3.94, 3.30, 2.74, 2.62 and 2.63 GHz at 0.200, 0.294, 0.3675, 0.441 and 0.45 V. The bands also step down in groups of four at 0.20 V: band 15 reads 3.83 GHz and band 16 4.38 GHz. Different starts therefore count gains from 1.04 to 5.24 GHz/V. The cause in the ring's tuning loads has not been found. The row stays pending as crossing_ff_passives_high.

## Rerun on the count ranges of the crossings

After the count ranges were drawn over the corners and the four crossing ring tables and the reach check was moved to 0.35 of vdd (doc/notes/band-search-crossings.md), `make crossings` was run again on commits b7d08f4 (ff) and a18b20b (ss). The model's cold start locked at every ratio at ss and -40 °C, at ss with the passives at 0.8 and at ff with the passives at 1.2. At ff, 0.665 V and 125 °C it still ends in fault at N = 12, now with cause gain, because band 0 counts a gain of 36 against the logic's least of 46. Only the run with ss devices and the passives at 0.8 went through every row, with jitter_ps = 2.33. The figures are in the note.

The tuning loads were then fed, in three attempts, from a pair whose tails follow the bias (doc/notes/vco-tuning-passives-high.md). With the third the trim bench at ff with the passives at 1.2 gave 10.94 to 11.49 MHz and 58.2 deg and the other three crossings still met the trimmed loop's rows, but the blocks bench at ff stopped before its jitter row, so none of the attempts is kept and the row stays pending.
