# Loop run stalled at ff with a 5 ps step

At ff (0.735 V, -40 C) the loop deck stopped with "Timestep too small" 3.4 ns into its first alignment run, always on a bench driver node (the reference driver or a band level inverter). Gear integration, a smaller gmin, a larger abstol, rshunt and a higher iteration limit all stopped at the same point, while a maximum step of 3 ps or 2 ps ran through. The loop bench now sets a 2 ps maximum step at every corner, which costs about as much as 3 ps and about twice as much as 5 ps at tt.
