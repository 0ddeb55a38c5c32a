# PFD noise deck: repeated measure names in the log

The first run of the noise budget at tt stopped with "figure t_a printed as 3.032652e-09 and 3.045894e-09". The PFD noise deck measures each path node in a `foreach` loop with the same two `meas` names, ngspice prints every result, and `measure.parse_figures` rightly refuses a figure printed twice with two values. The budget now reads only the deck's own `slew_` and `sim_` lines from that log, and a test reads the real log with its repeated lines.
