# Cost of the whole transistor loop run

The whole loop deck (benches/decks/loop.sp, every analog block as transistors, about 690 devices with the bench drivers) was first run for 20 ns at tt with band 16 and vctrl preset to 0.320 V, one ngspice thread, trapezoidal integration and a 5 ps maximum step. It took 16.4 s on the faster ngspice 45 build of the design sessions, or 0.82 s per simulated nanosecond.

The maximum step was then cut to 2 ps (see loop-time-step.md). The same 20 ns at 2 ps took 20.8 s on the session build and 106.9 s on the stock ngspice 45 build that CI runs, which is 5.3 s per simulated nanosecond. The loop run of 0.30 us after the 54 ns alignment run therefore projects to 27 minutes a corner in CI, under the 30 minutes at which the two-run form would replace it, so the loop bench runs the whole transistor loop. The plan's 0.35 us would have projected to 31 minutes. The loop settles within 20 ps in 43 to 63 ns after the release at the three corners, so 0.30 us leaves the 80 ns spur window well after settling.

With the band search, the tuning curve and the alignment run, the loop bench takes about 40 minutes a corner on the stock build, and the corners run side by side. `make timing CORNER=tt` repeats the measurement and prints `loop_cpu_s_per_ns`.
