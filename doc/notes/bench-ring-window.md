# Ring table: band 0 slower than its measuring window

The blocks bench stopped in the ring table at two crossings of the ranges, with "band 0 at 0.399 V: no full period in the window" at ss, 0.665 V and -40 °C, and "band 0 at 0.441 V: no full period in the window" at ff with rscale and cscale at 1.2 (doc/notes/crossing-runs.md).

## Cause

benches/ring.py read each step of the lowest eight bands over a fixed 0.65 ns window and each higher step over 0.5 ns. A window holds a whole period in one of the eight phase sequences only when it is at least 1.125 periods long, so the low bands were measured only below 0.58 ns and the others below 0.44 ns. The windows were sized for the corners, where band 0 stays above 2 GHz, and a slower step ended the bench before any row.

## Fix

A step whose window holds no full period still holds crossings of the eight phase sequences, which fall an eighth of a period apart, and these give its period. `run_sweep` now runs such steps again in a run of their own (`NAME_longer1`, then `NAME_longer2`), each with a window of 1.5 periods of what it saw and at least 1.5 times its last window, rounded up to 50 ps and at most 2.5 ns. The bench still fails after three runs in all, when a window holds fewer than two crossings (a ring that did not run), or when the window would pass 2.5 ns. The first run is the same as before, so at the corners, where every window already held a period, no step is run again and the CPU time does not change. The blocks run at ss with cwire at 0.30 fF ran no step again.

The first version did not round the windows. At ff with the passives at 1.2 its run of the 18 steps stopped with a time step too small at 4 ps and at 2 ps, the second time at 16.18 ns on a band change. The same steps run at 1 ps went through but ended 0.05 ps short of the stop time that the bench checks, because steps.spice prints times to 0.1 ps and the window lengths lay off that grid. With the windows rounded up to 50 ps, like every settling time, the printed stop time is exact, and the same steps then went through at 2 ps.

tests/test_ring.py runs a band at a 0.65 ns period through `run_sweep` with a stand-in for the stepped run. It checks that the band is measured in one more run that holds only its steps, that normal bands take a single run, that a stopped ring, a period that keeps growing and a period past 2.5 ns still fail, and that the printed stop time of a run with longer windows is exact.

## Runs

| Run | Commit | Steps run again | Outcome of the ring table |
|---|---|---|---|
| blocks-ss-cold | 0e4e509 | band 0 at 0.399 V, in a 4.025 ns run | measured, f_low_ghz = 1.587 |
| blocks-ff-passives-high | 0e4e509 | 18, bands 0 to 11 at 0.441 and 0.45 V | run of the steps stopped at 2 ps |
| blocks-ss-cold | 0aaaf7c | band 0 at 0.399 V, in a 4.05 ns run | measured, f_low_ghz = 1.587 |
| blocks-ff-passives-high | 0aaaf7c | 18, in a 28.4 ns run at 2 ps | measured, f_low_ghz = 1.348 |
