# Ring ISF lead-in too short at ss

The first ISF run at ss (band 12, vctrl 0.3258 V) stopped with "lead-in crossings scatter 12.40 fs, the ring has not settled". The lead-in then ran from 2.0 ns, 1.7 ns after the reset release, and had been chosen from the tt run, where the crossings sat on their grid within 2.5 fs from 2.0 ns on.

An unkicked 6 ns run of the same deck at ss shows why. The table below gives the mean distance of the crossings from the grid fitted over 4.5 to 6 ns, in windows of 0.25 ns. The phase settles with a time constant near 0.4 ns and is within 1 fs only from about 3.25 ns on.

| from (ns) | mean distance (fs) |
|-----------|--------------------|
| 1.50      | 70.2               |
| 2.00      | 20.6               |
| 2.50      | 5.9                |
| 3.00      | 1.6                |
| 3.25      | 1.0                |
| 3.50      | 0.5                |
| 4.00      | 0.1                |

The lead-in now starts at 3.5 ns at every corner, which costs about 5 s of CPU a corner. The short run that places the kicks still stops at 2.3 ns, because an error of a few fs a cycle in its period moves the kicks by less than 2% of a cycle, and the kick phases are measured, not assumed.

The failed run took 4.6 minutes of CPU. The settling run was `ring_isf.sp` at ss for 6 ns with an empty stimulus, started through `ring_noise.ring_run`, and its crossings were read with `crossing_record` and `fit_grid`.
