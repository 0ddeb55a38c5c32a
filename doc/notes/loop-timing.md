# Cost of the whole transistor loop run

The loop bench runs the ring's band search and tuning curve, an alignment run with the PFD held, the loop run and one pump deck. All costs below are CPU seconds of one ngspice thread on the stock ngspice 45 build, read from the analysis time in each run's log, which agreed with the child-process CPU time within 1%.

## Cost per simulated nanosecond

| Run | Corner | Step | Simulated | CPU | CPU per ns |
|---|---|---|---|---|---|
| Alignment, PFD held | tt | 2 ps | 54 ns | 269 s | 4.99 s |
| Alignment, PFD held | ss | 2 ps | 54 ns | 285 s | 5.28 s |
| Alignment, PFD held | tt | 5 ps | 54 ns | 172 s | 3.18 s |
| Loop run to 150 ns after the release | tt | 2 ps | 201 ns | 1148 s | 5.71 s |
| Loop run to 150 ns after the release | ss | 2 ps | 201 ns | 1126 s | 5.59 s |
| Loop run to 150 ns after the release | tt | 5 ps | 201 ns | 635 s | 3.16 s |
| Loop run to 200 ns after the release | tt | 2 ps | 251 ns | 1365 s | 5.44 s |
| Loop run to 200 ns after the release | ss | 2 ps | 251 ns | 1274 s | 5.07 s |

The runs to 150 ns after the release served the time-step comparison of loop-time-step.md. The 5 ps step nearly halves the cost of the loop run but moved lock_error and spur_dbc at tt, so every corner keeps 2 ps.

## Cost per corner

| Part | Before (tt) | After (tt) | Before (ss) | After (ss) |
|---|---|---|---|---|
| Band search and tuning curve | 382 s | 382 s | 445 s | 445 s |
| Alignment run, 54 ns | 269 s | 269 s | 285 s | 285 s |
| Loop run | 300 ns, 1631 s | 251 ns, 1365 s | 300 ns, 1521 s | 251 ns, 1274 s |
| Pump deck | none | 2 s | none | not reached |
| Whole loop bench | 38.0 min | 33.6 min | 37.5 min | 33.4 min |

The whole loop bench after the change was measured with `make loop CORNER=tt` (2018 s of CPU) and with the same bench at ss (2004 s, stopped by the lock slope check before the pump deck and the model, see loop-lock-drift.md). The figures before are the same bench with the old 300 ns loop run, projected from the measured cost per nanosecond of the loop run at 2 ps. ff was not run. With the band search and tuning curve cut to about 1.5 min, a corner would take about 29 min.

## Why the runs are this long

The loop run now stops 200 ns after the release. The lock checks fit a line to the phase error over the last 20 reference cycles, and the slow tail of the loop towards its static offset keeps that slope too steep until about 180 ns after the release at tt (loop-lock-drift.md). The spur and power window is the same 80 ns.

The alignment run stays at 54 ns. At tt, vctrl and the divider period are flat within 0.1 mV and 0.2 ps by 30 ns, but at ss vctrl still rises by 0.8 mV between 33 and 49 ns with the PFD held, so an earlier release would start the ss step from a moving control voltage.

The target of about 15 min a corner is not reached at a 2 ps step. It would need the 5 ps step, or the alignment and loop runs joined into one run, which ngspice could do by stopping the transient, moving the reference source and resuming, but which was not built.
