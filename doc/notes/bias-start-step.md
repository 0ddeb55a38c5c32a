# Bias: start-up run stopped with a 300 ps step

The start-up deck (`benches/decks/bias_start.sp`) runs tens of microseconds, because the vbn filter settles over several microseconds. With a largest step of 1 ns or 10 ns it stopped with "Timestep too small" a few nanoseconds after en rose, always on the enable driver node. A 300 ps step ran through at tt and ss, but stopped at the disable edge at tt once that edge moved by 0.5 µs, and at the start at ff. The node named in the message is the driver, while the circuit at that time is the follower loop of Nc1 and Nc2 switching on within about 0.5 ns. A tighter reltol stopped at the first time point, and gear integration, a larger rshunt, a smaller gmin and a higher iteration limit did not help. A 100 ps step with trapezoidal damping (`xmu=0.4`) ran through at tt, ss and ff, at both passives crossings, at ss and -40 C and at ff, 0.665 V and 125 C. The bench sets 100 ps, which costs about 85 s of CPU a run at tt.
