# Blocks bench at the crossings of the ranges

The blocks bench, which is the shortest bench of every block, was run once at each of the four crossings that the specification's ranges allow and the corners do not reach (`make crossings`). Each run is `signoff sim signoff/pll.toml blocks` at the named corner with the listed parameters changed through `--at`. The results are in doc/crossings.rst, and the outcomes are listed in the table below.

| Run | Devices | vdd | Temperature | rscale, cscale | Outcome |
|---|---|---|---|---|---|
| blocks-ss-cold | ss | 0.665 V | -40 °C | 1.2 | failed in the ring table, no row measured |
| blocks-ff-hot-low | ff | 0.665 V | 125 °C | 0.8 | range_low and band_overlap missed, then failed in the model's cold start at N = 12 |
| blocks-ss-passives-low | ss | 0.665 V | 125 °C | 0.8 | completed, bandwidth_low and phase_margin missed |
| blocks-ff-passives-high | ff | 0.735 V | -40 °C | 1.2 | failed in the ring table, no row measured |

## Slow and cold, and fast with high passives: band 0 is slower than the ring table's window

Both runs stopped in the ring table, with "band 0 at 0.399 V: no full period in the window" at ss and -40 °C and "band 0 at 0.441 V: no full period in the window" at ff with rscale and cscale at 1.2. The ring runs in both. Its sweep data show band 0 at a period of about 590 ps (1.7 GHz) at ss and -40 °C and about 630 ps (1.6 GHz) at ff with the passives at 1.2, near the top of the tuning window. The ring table gives each step of the lowest eight bands a 0.65 ns window, which holds a whole period in one of the eight phase sequences only for periods under 0.58 ns (1.125 periods in the window). benches/ring.py assumes that the low bands stay near 2 GHz, and at these two crossings band 0 falls below that, so the step gives no frequency and the bench stops before any row. The lowest frequency is below the 3.0 GHz of range_low in both, so that row would hold. No row of the blocks bench has a figure at these crossings. The bench files were not changed.

## Fast, hot and low supply: the lowest band misses 3.0 GHz

The run printed f_low_ghz = 3.305, f_high_ghz = 8.031 and band_overlap_pct = 3.906, then stopped with "model cold start at N = 12 did not lock (band 0, trim 16, fault True)". At 0.665 V and 125 °C the fast devices run the ring faster than at the ff corner itself (0.735 V, -40 °C, lowest frequency 2.04 GHz). Band 0 tunes from 3.305 to 3.462 GHz and band 1 from 3.456 to 3.655 GHz, so the lowest band stays above the 3.0 GHz of range_low and the two lowest bands share only 3.9% of a span against the 30% of band_overlap. The fine range of band 0 is about ±2.3% of its centre, against ±4.1% or more at the three corners. Because no band reaches 3.0 GHz, the model's band search at N = 12 ends on band 0 with its count out of range and raises fault. The ring's lowest bands are the block with too little margin at this crossing. No circuit was changed.

## Slow devices with passives at 0.8: the loop's damping

The run completed. The ring rows held (f_low_ghz = 2.671, f_high_ghz = 6.463, band_overlap_pct = 43.09), and relock took 0.468 µs. The model gave bandwidth_min_mhz = 5.800 against at least 6 MHz and phase_margin_deg = 48.22 against at least 50°, both at N = 18 (band 15, trim code 16, lock point 0.325 V, local gain 2.73 GHz/V). The other ratios gave 50.6° to 51.2° and 6.6 to 6.9 MHz. The pump's unit current scales as 1/rscale, so the damping of the loop scales as the square root of rscale times cscale, and at 0.8 it is two thirds of the ss corner's. At N = 18 the lock point also lies where the local gain is close to the chord gain that the pump trim counts (about 1.0 of it, against about 1.3 at the ss corner), so the trim sets less bandwidth. The pump trim and the filter, which set the loop's damping, are the blocks with the thin margin. At the ff corner, which has the same passives, the phase margin is already the least of the corners (52.7°). No circuit was changed.
