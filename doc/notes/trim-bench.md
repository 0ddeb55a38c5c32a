# Trim bench

## 1 Design

The trim bench (`benches/pll_bench.py trim`, `make trim CORNER=C`) gives the loop after the pump trim at N = 16 from a few transistor runs at the corner. It exists for the planted pump fault (`tests/faults/cp_rset_half.patch`). A planted fault reruns its bench at every corner, and with `fails = "spec:bandwidth_high"` the fault reran the whole blocks bench at tt, ss and ff, 12.3, 11.4 and 16.1 CPU minutes in the clean-clone CI run of commit ce81ffc. The fault now fails the project row `trim_bandwidth_high` of this bench, and the blocks bench and its rows are unchanged.

The bench runs the following, all on the schematic of bias, vco_stage, d2s, cp and filter at the corner:

1. The pump deck (`cp.sp`) at all 32 trim codes, without the compliance sweep (`blockdecks.pump_currents`).
2. One stepped ring run (`vco_sweep.sp`) of three bands at the five table voltages (`ring.band_curves`). The bands are the one that the committed table `rtl/ring_tables/CORNER.txt` points to and its two neighbours. Every figure used comes from this run, and a search that leaves the three bands runs two more bands that way.
3. The logic's band search, pump trim and lock-point move on the counts of these curves (`benches/calibration.py`). The window lengths, targets, `TRIM_K` and the gain limits are read from the RTL.
4. The loop equations of `model/loop.py` at each start's lock point, with the pump current of its trim code and the filter values of the netlist.

The logic's count of a window is a whole number within one of the unrounded count, and the model's forced vctrl is still settling when a trim window starts. Near a count boundary the band or the code can therefore go either way (doc/notes/trim-count-rounding.md). The bench takes every whole count within 0.5 of the unrounded count and one above, evaluates every start that these counts allow, and prints the least and greatest bandwidth and the least phase margin over them. No ring noise, mismatch seed or unwanted-mode run is made.

The project rows in `signoff/pll.toml` are listed in the table below. They carry the specification's limits.

| row | figure | limit |
|---|---|---|
| trim_bandwidth_low | trim.bandwidth_min_mhz | at least 6 MHz |
| trim_bandwidth_high | trim.bandwidth_max_mhz | at most 15 MHz |
| trim_phase_margin | trim.phase_margin_deg | at least 50 deg |

## 2 CPU time

The CPU time of each run, from `/usr/bin/time` around the Python process and from the bench's own `bench_cpu_min`, is given in the table below (commit 4a27240, `BENCH_WORKERS=1`, one ring run at every corner).

| corner | /usr/bin/time (s) | bench_cpu_min |
|---|---|---|
| tt | 54.4 | 0.90 |
| ss | 41.5 | 0.68 |
| ff | 73.1 | 1.21 |

`signoff sim signoff/pll.toml trim --corner tt` on commit b7555af took 62.0 s under `/usr/bin/time`. A `signoff run --only faults` of the pump fault alone (a configuration holding the trim bench, its rows and that fault) took 317 s for the clean rows and the fault at three corners. In CI the fault therefore costs about 3 CPU minutes instead of about 40.

## 3 Figures against the blocks bench

All figures are from the model, fitted from schematic runs. The starts of the trim bench at commit 4a27240 are listed in the table below. The start that the blocks bench's model reached is marked.

| corner | band | trim | counts (unrounded) | vctrl (V) | Kvco (GHz/V) | Icp (uA) | bandwidth (MHz) | margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 13 (blocks) | 1072.1/960.6 | 0.3506 | 3.567 | 29.901 | 9.967 | 59.31 |
| ss | 12 | 16 | 1058.0/972.2 | 0.3264 | 2.196 | 30.141 | 7.232 | 60.64 |
| ss | 12 | 17 (blocks) | 1058.0/972.2 | 0.3264 | 2.196 | 32.024 | 7.711 | 60.54 |
| ss | 13 | 16 | 1077.3/986.8 | 0.3501 | 2.974 | 30.141 | 10.010 | 59.35 |
| ff | 14 | 21 | 1040.4/973.3 | 0.3317 | 1.705 | 63.142 | 8.443 | 54.09 |
| ff | 14 | 22 | 1040.4/973.3 | 0.3317 | 1.705 | 66.149 | 8.804 | 54.55 |
| ff | 15 | 18 | 1071.6/996.1 | 0.3951 | 2.372 | 54.122 | 9.931 | 55.64 |
| ff | 15 | 19 (blocks) | 1071.6/996.1 | 0.3951 | 2.372 | 57.129 | 10.463 | 56.02 |

The printed figures of these runs are given in the table below.

| corner | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_deg |
|---|---|---|---|
| tt | 9.967 | 9.967 | 59.31 |
| ss | 7.232 | 10.010 | 59.35 |
| ff | 8.443 | 10.463 | 54.09 |

The N = 16 lines of the blocks bench are given in the table below.

| corner | run | band | trim | counts | vctrl (V) | Kvco (GHz/V) | bandwidth (MHz) | margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | dfe04ac | 12 | 13 | 1072/961 | 0.3506 | 3.568 | 9.968 | 59.31 |
| ss | 4a27240 | 12 | 17 | 1058/973 | 0.3264 | 2.197 | 7.713 | 60.54 |
| ff | ea5cc00 | 15 | 19 | 1071/997 | 0.3951 | 2.372 | 10.463 | 56.02 |

The blocks bench's code is the same in the three commits. The bound is that the blocks bench's N = 16 start is one of the trim bench's starts, and that at that start the two give the same band and code, counts within one, Kvco within 0.1% and bandwidth and phase margin within 0.5%. At every corner the start is among the trim bench's, and the largest differences at it are 0.05% in Kvco (ss), 0.03% in bandwidth (ss) and 0.01 deg in margin. The trim bench's ring curves equal the blocks bench's table within 0.0005 GHz at every band but the first of its run, which starts from the run's start-up rather than from the band below and differs by up to 0.0023 GHz (ss band 11 at 0.45 V). The first band is never a start at these corners. At ss and ff the trim bench's range is wider than the blocks line, because it holds the starts that other whole counts give. Those starts are the same logic on the same curves, and at ss band 13 trim 16 gives 10.01 MHz against the 7.71 MHz of the start that the model reached.

## 4 Planted pump fault

With `tests/faults/cp_rset_half.patch` applied to a copy of commit 4a27240, the trim bench gave the figures in the table below. The ring runs were unchanged, so the bands and trim codes are those of the clean runs.

| corner | Icp at the blocks start, fault/clean | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_deg | trim_bandwidth_high |
|---|---|---|---|---|---|
| tt | 51.932/29.901 uA (1.74) | 18.150 | 18.150 | 55.45 | fails |
| ss | 38.290/32.024 uA (1.20) | 8.752 | 12.105 | 57.67 | met |
| ff | 111.429/57.129 uA (1.95) | 16.593 | 21.522 | 55.42 | fails |

The trimmed bandwidth goes over 15 MHz at tt and ff, for every start, and stays under it at ss. The `signoff run --only faults` of section 2 passed the fault item, with the same figures as these runs.

## 5 Runs

    BENCH_WORKERS=1 build/venv/bin/python benches/pll_bench.py trim --corner C --dir build/trim/C    (4a27240, tt ss ff)
    the same in a copy of 4a27240 with tests/faults/cp_rset_half.patch applied                       (fault, tt ss ff)
    BENCH_WORKERS=1 make blocks CORNER=tt    (dfe04ac)
    BENCH_WORKERS=1 make blocks CORNER=ff    (ea5cc00)
    BENCH_WORKERS=1 make blocks CORNER=ss    (4a27240)
    signoff sim signoff/pll.toml trim --corner tt    (b7555af)
    signoff run CONFIG --only faults -j 1            (4a27240, CONFIG holds the trim bench, its rows and the pump fault)

The blocks runs took 11.00, 9.95 and 12.67 CPU minutes (`bench_cpu_min`) at tt, ss and ff, beside one other run of one core.
