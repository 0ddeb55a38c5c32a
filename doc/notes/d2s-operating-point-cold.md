# Ring buffer: no operating point at -40 C with the ss models

At ss, 0.665 V and -40 °C the buffer deck `benches/decks/d2s.sp` stopped before its input capacitance with "d2s: no operating point for the input capacitance". Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and every node of the buffer and the prescaler was NaN. On commit 3b6b213, which drew the junction areas, the deck failed the same way at ff with rscale and cscale at 1.2 (0.735 V, -40 °C), where the same deck ran with the cells of commit 466beb3. Both runs were `benches/blockdecks.py d2s` with the corner's header from `benches/rundir.py` and the supply, temperature or passives changed as the crossings target changes them.

## Cause

The prescaler load, not the buffer, has no operating point that the solver can find. Each part converged alone at ss, 0.665 V and -40 °C. The buffer rested at its trip point of 0.322 V with its output at 0.1 µV, and the prescaler converged with its clock held low by a source. Two prescalers with their clocks held low failed, and so did the buffer with a prescaler whose clock was tied to an ideal 0 V source rather than to the buffer. The prescaler alone with its clock held high failed and named its stack node p1. With the clock stopped, the TSPC's x3, n2, n4 and p1 connect to the rest of the circuit only through off devices. Their leakage is least with slow devices in the cold, and there it is too small for the solver. Buffer and prescaler converged together at 0, 25 and 125 °C and failed at -20, -30 and -40 °C, and with the tt and ff models they converged at 0.665 V and -40 °C. The counter failed in the same way at ff (doc/notes/counter-operating-point.md).

## Fix

The prescaler now takes its own supply `vpre`, which rises from zero to vdd over the first 200 ps of the transient. In the operating point that the AC run and the transient share, the prescaler is unpowered and its nodes sit at zero, which the solver finds at once. The buffer's self-biased point does not change, because the prescaler only loads the buffer's output with gates. The prescaler divides well before the measurements start at 5.75 ns. The gate deck starts its supplies in the same way (doc/notes/clock_gate-operating-point.md). The buffer's supply `vbuf`, from which the current is measured, still stands at vdd from the start.

## Figures before and after

Each figure below is from the schematic, from `benches/blockdecks.py d2s --corner C` at tt, ss and ff and from the same command with the crossing's header, before (commit 3b6b213) and after (commit 89b3b04) the change. in_cap_ff is the small-signal reading of the deck, and the other columns are the figures that the bench passes on.

| Run | in_cap_ff (fF) | in_cap_ls (fF) | delay (ps) | duty | buffer current (µA) |
|---|---|---|---|---|---|
| tt before | 0.369 | 0.662 | 37.816 | 0.4915 | 20.750 |
| tt after | 0.369 | 0.662 | 37.596 | 0.4925 | 20.751 |
| ss before | 0.168 | 0.592 | 51.598 | 0.4862 | 19.470 |
| ss after | 0.168 | 0.592 | 51.347 | 0.4875 | 19.470 |
| ff before | 1.014 | 0.755 | 26.652 | 0.4957 | 23.914 |
| ff after | 1.014 | 0.755 | 26.652 | 0.4957 | 23.914 |
| ss, 0.665 V, -40 °C before | failed | failed | failed | failed | failed |
| ss, 0.665 V, -40 °C after | 0.040 | 0.593 | 47.148 | 0.4913 | 17.218 |
| ff, rscale and cscale 1.2, before | failed | failed | failed | failed | failed |
| ff, rscale and cscale 1.2, after | 0.453 | 0.666 | 29.467 | 0.4958 | 22.945 |
| ff, 0.665 V, 125 °C before | 0.659 | 0.706 | 33.788 | 0.4908 | 24.046 |
| ff, 0.665 V, 125 °C after | 0.659 | 0.706 | 33.541 | 0.4920 | 24.047 |
| ss, rscale and cscale 0.8, before | 0.384 | 0.670 | 48.730 | 0.4861 | 19.973 |
| ss, rscale and cscale 0.8, after | 0.384 | 0.670 | 48.475 | 0.4874 | 19.972 |

The input capacitance did not move. The delay moved by 0.22 to 0.26 ps at tt, ss and the two crossings that ran before, because the prescaler divides by two and loads alternate output edges differently. At tt the old deck read 37.816 ps on its first edge and 37.596 ps on the next, and the new deck reads the same two values in the other order, since its prescaler starts in the other phase. The duty moved by about 0.001 for the same reason.

## The blocks bench at the crossings

`make crossings CROSSINGS=ss-cold` on commit 89b3b04 (run blocks-ss-cold, `signoff sim signoff/pll.toml blocks --corner ss --at=vdd=0.665 --at=temp=-40`) got past the buffer deck, with the same figures as the table above. The ring table gave f_low_ghz = 1.448, f_high_ghz = 4.702 and band_overlap_pct = 83.40, and the pump, PFD and divider rows were printed. The bench then stopped with "model cold start at N = 12 did not lock (band 0, trim 16, fault True)", as the runs at ff with 0.665 V and 125 °C and at ff with the passives at 1.2 did on commit 466beb3 (doc/notes/crossing-runs.md). That run took 7.8 min of CPU. `make crossings CROSSINGS=ff-passives-high` on the same commit (run blocks-ff-passives-high) also got past the buffer deck with the figures above, and stopped as before with "model cold start at N = 12 did not lock (band 1, trim 16, fault True)" after 12.0 min of CPU. The model's band search was not traced.

## Small-signal input capacitance

The small-signal reading in_cap_ff ranges from 0.040 fF at ss, 0.665 V and -40 °C to 1.014 fF at ff, while the charge over a full swing gives 0.59 to 0.76 fF. The AC run is taken at the buffer's rest point, where the cross-coupled pair sits balanced between its two states, and the reading follows that pair. With the pair left out, the same deck read 0.303 fF at tt, 0.281 fF at ss, 0.665 V and -40 °C, and 0.418 fF at ff. The model takes only the large-signal figure. The deck still fails when the small-signal reading is below zero, and at ss, 0.665 V and -40 °C it is 0.04 fF above that check.
