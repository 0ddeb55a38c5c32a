# Pump noise deck: noise analysis without an operating point

The first pump noise deck (`benches/decks/cp_noise.sp`, code 16, vctrl at 0.325 V, tt) solved its `op` with dynamic gmin stepping, but the `noise` analysis that followed stopped with "Too many iterations without convergence" and left no `noise1` plot. The noise analysis solves its own operating point and did not reach it from the pump's floating internal nodes. The deck now sets `rshunt=1e12`, as the pump's current deck does, and gives the input source an AC value. The noise analysis then runs at tt, ss and ff in about 1.2 s.
