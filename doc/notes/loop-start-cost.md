# Loop start from the ring runs near the committed table

## Cost of the model's cold start

The loop bench took its start (band, trim code and lock voltage) and the PFD's reset pulse from the model's cold start at N = 16. To fit the model it ran the whole ring table (32 bands at five control voltages), the unwanted-mode runs, the pump deck at every code, the PFD deck and the divider search, and then built the model with Verilator. Each part was timed alone at tt, ss and ff on the circuits of commit e1b164b (schematic, two ngspice jobs at once, beside other work). The CPU seconds of each part are listed in the table below.

| Part | tt | ss | ff |
|---|---|---|---|
| Ring table, with the bias operating point | 231.6 | 215.6 | 408.7 |
| Unwanted-mode runs | 33.1 | 31.1 | 83.8 |
| Pump deck at every code | 37.1 | 26.1 | 52.2 |
| PFD deck | 5.0 | 4.5 | 4.8 |
| Divider search | 13.6 | 12.2 | 15.0 |
| Model build | 12.3 | 10.1 | 11.5 |
| Model cold start | 0.1 | 0.1 | 0.1 |
| Total | 332.8 | 299.8 | 576.0 |

The ring table alone took about 70% of the cost. The model's fit served only the start, since the model comparison of the loop bench builds its loop from the band's tuning curve, the pump currents at the code on the mismatch seed and the filter.

## Start from the logic's rules

The bench now finds the start as the trim bench does (doc/notes/trim-bench.md). One stepped ring run takes the band that `rtl/ring_tables/CORNER.txt` names and its two neighbours, each band in the direction of the table runs, and more bands run if the search leaves them. The band search, pump trim and band move of `benches/calibration.py`, with the windows, targets, `TRIM_K` and gain limits read from `rtl/`, are then applied to the counts of those curves. The PFD deck still gives the reset pulse, which the choice of the start gain needs before the loop run.

The trim bench takes every whole count near the unrounded count, which can leave more than one start. The loop needs one, so in every window the bench takes the count that the counter holds most often. `rtl/freq_counter.sv` counts the divider edges that fall while its window runs, so a window of c divider periods holds floor(c) + 1 edges with a chance equal to the fraction of c and floor(c) otherwise, when the divider's phase at the window's start is spread evenly. The nearer whole count is therefore the likelier, and a fraction of exactly one half is taken upward. This count is always one of the trim bench's, so the loop's start is always one of the trim bench's starts. The lock voltage is the 4.0 GHz point of the band's curve at the five control voltages, between which the model interpolates linearly as well.

## Starts against the model

The old start was run alone at each corner, and the new one as well (the circuits of commit e1b164b, schematic). The starts are listed in the table below. The counts of the new start are the whole counts it took, with the unrounded counts beside them.

| Corner | Model: band, trim, counts, lock voltage | New: band, trim, counts (unrounded), lock voltage | PFD reset |
|---|---|---|---|
| tt | 16, 10, 1117/973, 0.3754 V | 16, 10, 1118/973 (1117.82/973.14), 0.3754 V | 48.2 ps |
| ss | 17, 13, 1072/964, 0.3324 V | 17, 13, 1073/964 (1073.03/963.52), 0.3324 V | 66.3 ps |
| ff | 13, 13, 1075/968, 0.3766 V | 13, 14, 1075/969 (1075.31/968.82), 0.3766 V | 36.3 ps |

Band and lock voltage are the same at every corner, and the trim code is the same at tt and ss. At ff the model's counter held 968 in the window at 0.60 of vdd, where the curve gives 968.82 and the counter holds 969 four times in five. The gain of 106 counts gives code 14 and the model's 107 gives code 13, because code 14 needs a gain of at most 2 x 1434 / 27 = 106.2 counts. Both are starts of the trim bench on the same curves. The model holds one phase of its divider at each window's start, so its count is one draw of the two, and the new start takes the likelier. At ss the model also held the less likely count at 0.40 of vdd (1072 for 1073.03), but the gains of 108 and 109 counts both give code 13.

The new start took 32.6, 28.4 and 48.8 CPU seconds at tt, ss and ff, each with one ngspice job at a time, against 332.8, 299.8 and 576.0 s for the model's cold start. This saves 18.3 CPU minutes over the three corners.

## Loop runs

`make loop` was run at tt, where the start is the model's, and at ff, where the trim code moved from 13 to 14 and only a loop run shows the loop at the new code. Both ran side by side on a loaded machine, schematic, on the circuits of commit e1b164b. Both benches passed every lock check, and their figures are listed in the table below beside those of the sign-off run of commit dd5b40d in the README and the datasheet's section 9.1, whose circuits are the same.

| Figure | tt | tt, dd5b40d | ff | ff, dd5b40d |
|---|---|---|---|---|
| Band, trim code | 16, 10 | | 13, 14 | |
| Pump seed, its mismatch | 4, -4.95% | | 5, -5.98% | |
| Ring's offset at the force level, start gain | 112.76 MHz, 10 | | 26.08 MHz, 13 | |
| Release, logic lock, stop (ns) | 49.8, 282.7, 374.7 | 374.7 stop | 49.7, 198.0, 290.0 | 298.0 stop |
| lock_error_ps | 15.45 | 15.45 | 6.02 | 11.73 |
| spur_dbc | -74.14 | -74.14 | -62.37 | -58.94 |
| power_mw | 2.001 | 2.001 | 2.688 | |
| model_error_pct | 19.11 | 19.11 | 25.76 | 20.24 |
| Loop run CPU (min), at s a ns | 29.5, 4.73 | 20.5, 3.29 | 27.4, 5.67 | 23.1, 4.66 |
| bench_cpu_min | 31.01 | | 29.85 | 31.44 |

At tt the stop time, lock error, spur, power and model agreement are those of the sign-off run to the digits given there, and the bench spent 1.5 CPU minutes outside its loop run. At ff it spent 2.5. The loop at ff on code 14 stops 8 ns sooner than the sign-off run's, and model_agreement, which stands pending over 20% at ss, reads 25.8% at ff against 20.2%. The CPU per ns of both runs rose with the load of the machine, so their bench totals are not a measure of the saving, which the timed starts above give. The new start was not run through the loop at ss, where it is the model's.

## Runs

The parts of the old start were timed by calling `ring.ring_table`, `ring.unwanted_ratios`, `blockdecks.pump`, `blockdecks.pfd`, `blockdecks.divider`, `pll_bench.fit_model`, `run_model.build` and `model_fit.calibrated_loop` in turn on the loop bench's corner, reading the children's CPU time between them, once at each of tt, ss and ff. The new start was timed in the same way by calling `pll_bench.loop_start` alone with `BENCH_WORKERS=1`. The whole bench was run as `BENCH_WORKERS=1 make loop CORNER=tt` and `BENCH_WORKERS=1 make loop CORNER=ff`, side by side.
