# Ring buffer: prescaler clock at mid-rail with the ring stopped

The first buffer had a symmetric output inverter. Because the inputs are AC coupled and every inverter is self-biased, the whole buffer rests at its trip point whenever the ring does not run, and so does its output. With that output on the prescaler clock, the operating point at ff (0.735 V, -40 C) failed with the buffer and the prescaler alone, because the TSPC loop then has only a mid-rail solution. A mid-rail clock also lets the prescaler run as a ring of its own while the oscillator is held. The output now goes through two inverters that are both skewed toward a high trip point (3:1 and 2:1 pmos to nmos), so it rests low, and the operating point converges at ff. The two skews pull the rising and falling delays in opposite directions, and the duty at the prescaler input stays between 0.49 and 0.50 at tt.
