# Loop run stalled at ff with a 5 ps step

At ff (0.735 V, -40 C) the loop deck stopped with "Timestep too small" 3.4 ns into its first alignment run, always on a bench driver node (the reference driver or a band level inverter). Gear integration, a smaller gmin, a larger abstol, rshunt and a higher iteration limit all stopped at the same point, while a maximum step of 3 ps or 2 ps ran through. The loop bench now sets a 2 ps maximum step at every corner, which costs about as much as 3 ps and about twice as much as 5 ps at tt.

A 5 ps step was tried again at tt for the shorter loop run (band 19, release 51.1 ns, stop 150 ns after the release). It ran through and cost 3.2 s of CPU per simulated nanosecond against 5.7 s at 2 ps, but it moved the figures over the same window. lock_error fell from 7.9 ps to 4.1 ps, because the static phase offset changed from about -6 ps to -4 ps, and spur_dbc rose from -83.5 dBc to -68.2 dBc. The step and the settling time agreed within 1 ps and 0.1 ns, and power within 0.2%. The reset pulse of the PFD is about 33 ps wide, so a 5 ps step resolves each pump pulse with only a few points. The loop bench keeps 2 ps at every corner.
