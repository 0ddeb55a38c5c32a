# Lock slope check failed 150 ns after the release

The loop run at tt (2 ps step) that stopped 150 ns after the release settled within 20 ps in 47 ns and printed no slip, but the new lock check refused it. Over the last 20 reference cycles the phase error crept from -7.9 ps to -6.1 ps, and the fitted slope of 0.073 ps per cycle, carried over 200 further cycles, gave |last error| + |slope| x 200 cycles = 20.7 ps against the 20 ps band. The creep is the slow tail of the type-II loop towards its static offset, which falls off with roughly the time constant of the filter's zero (R x C1 = 96 ns at tt). The loop run therefore allows 120 ns from the release to the start of the lock window instead of 70 ns, so that the tail has decayed further when the lock checks and the spur and power windows begin.
