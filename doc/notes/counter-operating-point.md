# Counter: no operating point at ff

At the ff corner (0.735 V, -40 C) the divider bench stopped at time zero because the operating point failed, with every node at NaN, while tt and ss ran. The counter alone, with rst high and the clock held, failed the same way, and a single reset flop converged only with an ideal rstb. With the clock stopped, internal stack nodes of the TSPC flops (for example between the reset device and the clocked device of the output stage) are joined to the rest of the circuit only through off transistors, and at -40 C their leakage is too small for the solver. In transient every such node carries its cwire, so the circuit itself is well defined. Raising gmin to 1e-9 did not help the whole counter. The divider bench therefore starts its transient with `uic` instead of an operating point, and any deck that holds the counter at ff needs the same start.
