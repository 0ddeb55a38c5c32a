# Cost of the whole transistor loop run

The whole loop deck (benches/decks/loop.sp, every analog block as transistors, about 690 devices with the bench drivers) was run for 20 ns at tt with band 16 and vctrl preset to 0.320 V, one ngspice thread, trapezoidal integration and a 5 ps maximum step. It took 16.4 s of wall time for 4,086 time points, or 0.82 s per simulated nanosecond. The 0.35 us settling run therefore projects to about 4.8 minutes a corner, well under the 30 minutes at which the two-run form would replace it, so the loop bench runs the whole transistor loop. `make timing CORNER=tt` repeats the measurement and prints `loop_cpu_s_per_ns`.

The maximum step was later cut to 2 ps (see loop-time-step.md), which raised the cost to 1.3 to 1.5 s per simulated nanosecond at the three corners. The loop run of 0.30 us then takes about 7 minutes, and with the band search, the tuning curve and the 54 ns alignment run the loop bench takes about 12 minutes a corner, still well under the 30 minutes of the two-run form.
