# Ring deck without an operating point at ff

Once the ring deck (benches/decks/vco_tune.sp) carried the four real buffers in place of gate loads, its operating point at ff (0.735 V, -40 C) failed on band 0: gmin and source stepping both gave up and every node read NaN. The buffers' inputs are self-biased through 400 kohm at their own trip points, and the solver found no consistent start for them with the ring held. The deck now starts its transient from zero with `uic`, like the divider and loop decks; the bias start-up and the ring reset bring the circuit up within the first 4 ns, which the frequency measurement leaves out.
