# Ring ISF kicks not settled at ff

The first ISF run at ff (band 14, vctrl 0.3306 V, with kicks 1.5 cycles apart and each shift read from 1.0 to 1.5 cycles after its kick) stopped with "kick 23: settled crossings scatter 11.09 fs against a shift of 115.88 fs, not settled". The same timing had passed at tt, where the crossings in a window agreed within 0.8 fs (median) and 3.5 fs (largest).

At ff the ring rings down after a kick instead of settling in one cycle. For kick 23 (200 aC into ph0p at 0.75 cycle) the crossings lay -11.1, -3.3, +6.3, +1.7 and -1.0 fs from their final grid at 1.0, 1.125, 1.25, 1.375 and 1.5 cycles after the kick, and within 2 fs from 1.5 cycles on. 24 of the 164 kicks broke the limit of 3 fs plus 2% of the shift. Reading the shifts from later in the same run moved the mean of the ISF (gamma_dc of ph0p) from -0.013 to -0.017 between 1.0 and 1.125 cycles, while gamma_rms stayed at 0.406. The mean is the figure that sets the flicker up-conversion, so it must come from settled crossings.

The kicks are now 2 cycles apart and each shift is read from 1.5 to 2 cycles after its kick. That makes the kicked run a third longer, so the kicks on ph0p to ph1n and on ph2p to ph3n now go into two runs that share the wall time, each with its own lead-in.

At tt the ring settles faster. There the shifts read at 1.0 and at 1.125 cycles differed by 0.54 fs rms, and gamma_dc of ph0p moved by 0.0006 (1%).
