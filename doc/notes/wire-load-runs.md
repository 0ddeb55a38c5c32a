# Runs with every wire load doubled

The blocks and loop benches were run at tt, ss and ff with cwire at 0.30 fF in place of 0.15 fF (`make wires CORNER=tt`, `ss`, `ff`), which doubles every wire load because the routes of the top are cwire per micrometre. The blocks bench was also run at 0.15 fF at the three corners (`make wires CORNER=tt CWIRE=0.15e-15 WIRE_BENCHES=blocks` and likewise), and its figures were identical to those of the clean-clone CI run of commit 8ec8bde. The loop figures at 0.15 fF come from that CI run. `make wires` runs `signoff sim signoff/pll.toml BENCH --corner C --at=cwire=0.3e-15`, because `signoff sim` writes the changed parameter into the header that both benches read, and the bench script has no option of its own to change a corner parameter. The results are in doc/wire_loads.rst. The blocks run at ff and 0.30 fF was made twice, because the first record was marked modified while only the table generator differed from its commit, and the two runs gave the same figures. The blocks run at ss and 0.30 fF first stopped on a fault of the divider bench and was run again at commit 0e4e509 after the fault was mended (doc/notes/bench-divider-missing-edge.md). Three of the six runs at 0.30 fF failed, and each is described below.

## Loop at ff: the step response leaves the lock band late

The run stopped with "the loop settles 107.0 ns after the release, inside the last 20 reference cycles", before it printed any lock figure. The phase error read from the run's own loop data, with the bench's edge and phase-error functions, crossed zero 42.9 ns after the release and then undershot to -20.14 ps at 98.9 ns, 0.14 ps outside the 20 ps lock band. Its last exit from the band therefore fell inside the last 20 reference cycles. Had the bench gone on, the lock row would have read about 20.1 ps against its limit of 20 ps.

The undershoot grew at every corner when the wire loads doubled, as listed in the table below (the same analysis of the CI run at 0.15 fF and of these runs at 0.30 fF).

| Corner | Undershoot at 0.15 fF | Undershoot at 0.30 fF | Largest error in the lock window, 0.15 fF and 0.30 fF |
|---|---|---|---|
| tt | -16.61 ps at 91.0 ns (33%) | -19.35 ps at 87.0 ns (38%) | 16.61, 19.35 ps |
| ss | -15.21 ps at 111.0 ns (30%) | -18.14 ps at 106.9 ns (36%) | 15.21, 18.14 ps |
| ff | -16.69 ps at 90.9 ns (33%) | -20.14 ps at 98.9 ns (40%) | 16.69 ps, not printed |

At ff the slower ring moves the search from band 14 to band 15. The gain counted between 0.40 and 0.60 of vdd rises from 67.81 to 79.75 counts while the local gain at the preset stays at -1.74 GHz/V, so the trim code falls from 21 to 18 and the loop gain falls by about 14%. At tt and ss the product of pump current and local gain stays within 4% of its value at 0.15 fF, and the undershoot still grows, so the trim does not explain the whole change. The PFD reset pulse also lengthens (31.9 to 38.9 ps at tt, 42.2 to 51.9 ps at ss). The cause at tt and ss has not been found. No circuit was changed. The lock row has the thinnest margin under doubled wire loads.

## Loop at ss: the model fit fails

The run printed its lock figures (lock_error_ps = 18.14, spur_dbc = -63.35, power_mw = 0.866) and then stopped with "the model's error never crosses zero". The capacitance on vctrl read from the first pump pulse came out at 77.4 pF, against 12.5 pF in the CI run at 0.15 fF and 1.3 pF at tt. With that capacitance in place of C2 the model is overdamped. This is the fault in the ss capacitance reading that doc/notes/loop-model-agreement.md describes, now large enough to stop the bench. The model_agreement row at ss stays pending. No fix was made.

## Blocks at ss: the divider search stopped on a failed measure, then the noise budget stopped

The first run printed the ring's figures (f_low_ghz = 2.354, f_high_ghz = 5.829, band_overlap_pct = 46.25) and then stopped with "divider.sp: Error: measure t_r5 when(WHEN) : out of interval". At the search's first probe, 16 GHz, the buffer, prescaler and counter gave four div edges with periods of 22.9, 22 and 22 input cycles in place of 18, so the divider does not divide at 16 GHz at ss with doubled wire loads. The deck measured each div edge with a `meas` that printed an error line when the edge never came, and the log check took that line as a failed run (doc/notes/bench-divider-missing-edge.md). At 0.15 fF the divider passed the 16 GHz probe at every corner, so this path had not run before.

With the deck mended, the run made again at commit 0e4e509 gave the same ring figures and went through the divider search, which ended at divider_max_ghz = 15.25 (not capped) after seven probes. The model then gave bandwidth_min_mhz = 7.301, bandwidth_max_mhz = 9.816, phase_margin_deg = 59.49 and relock_us = 0.360, all inside their limits, against 7.795, 10.48, 59.01 and 0.368 at 0.15 fF. The run then stopped with "benches/ring_noise.py is missing, so the ring's phase noise and jitter_ps cannot be estimated". The blocks bench runs the noise budget after the model on this commit, though not on commit ed0585d of the 0.15 fF run, and the noise budget needs that file, which is not on this commit. The run took 8.14 minutes of CPU, and the bench printed no CPU figure of its own because it failed. In the wire-load table every row of this run counts as failed, with the figures printed before the failure shown beside it.
