# Model: a slipping loop declared locked in Verilator

The first form of `model/pfd.sv` set `up` in the same time slot as the `ref_clk` edge that caused it. With the logic around it, `benches/logic_bench.py` declared lock in all three slip cases (the ring pinned 0.1%, 0.5% and 1% below 4.0 GHz), although the trace showed `up` pulses growing by 20 ps a cycle well past 200 ps. The delayed copy of `up` inside the logic's lock detector never rose in the whole run, so its wide-pulse flag never toggled. Adding a monitor process on `up` to the test bench changed the result to no lock, so the outcome depended on Verilator's scheduling and not on the logic. The same runs had also given too short relock times. The PFD now changes each output one clock-to-output delay (10 ps) after its cause, with every pending change kept in time so that an edge inside that delay is not lost. The slip cases then showed no lock with and without the monitor, and the relock time at N = 16 went from 0.37 us to about 0.5 us.
