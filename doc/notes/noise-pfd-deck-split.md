# PFD noise deck: one deck for the gate noise and the slews

The first PFD noise deck held the PFD, the pump, the filter and the self-biased path gate, and ran a `noise` analysis of the gate before the transient of the edges. At tt the operating point of the whole deck failed every stepping method ("NOISE operating point failed"), so no gate noise came out, and the failed stepping and the transient took 38 s of CPU. The gate needs none of the other blocks, so the cause was not traced further. The gate noise is now a deck of its own (`gate_noise.sp`, under 0.1 s), and `pfd_noise.sp` runs only the transient, with a 2 ns period so that the in-phase edges after the reset come at 3 ns. It takes 4.2 s at tt.
