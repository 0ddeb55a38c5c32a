# Stepped ring runs stopped at ff with a 4 ps step

At ff (0.735 V, -40 C) stepped runs at a 4 ps maximum step stopped with "Timestep too small" between 0.8 and 12 ns, named at the bias's enable node, at a stack node of its mirror, or at vctrl. Gear integration ran through but read 0.4% low at 4.7 GHz. The trapezoidal factor xmu at 0.49 or 0.47, trtol of 1 or 3, vntol 10 uV, abstol 0.1 nA, reltol 2e-3, the KLU solver, a stronger enable inverter and a bias without the enable inverter all still stopped, and so did a 3 ps step; a 2 ps step ran through. tt and ss ran through at 4 ps. A stepped run or a mode run that stops with a time step too small is now repeated once at 2 ps, which costs about 1.5 times the CPU of a 4 ps run on top of the part that failed. The bias keeps its form without the enable inverter, which needs three fewer devices.
