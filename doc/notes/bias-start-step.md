# Bias: start-up run stopped at the enable edges

The start-up deck (`benches/decks/bias_start.sp`) runs tens of microseconds, because the vbn filter settles over several microseconds. With a largest step of 1 ns or 10 ns it stopped with "Timestep too small" a few nanoseconds after en rose, always naming the enable driver node. The circuit at that time is the multiplier starting and the follower loop of Nc1 and Nc2 switching on within about 0.5 ns. A 300 ps step ran through at tt and ss but stopped at the disable edge at tt once that edge moved by 0.5 µs, and at the start at ff. A 100 ps step with trapezoidal damping (`xmu=0.4`) ran through at the three corners and the passives crossings, but stopped at the disable edge at ss and -40 C. A 50 ps step stopped at the start there. Gear integration at 100 ps ran through at ss and -40 C but stopped at the enable edge at ff. A tighter reltol stopped at the first time point, and a larger rshunt, a smaller gmin and a higher iteration limit did not help.

The deck now places a breakpoint every 3 ps for 30 ns after each enable edge with two counted pulse sources, so the step stays short where the bias switches, and lets the step grow to 1 ns while the filter settles. With trapezoidal damping this ran through at tt, ss, ff, both passives crossings, ss at -40 C and ff at 0.665 V and 125 C, in about one minute of CPU a run.
