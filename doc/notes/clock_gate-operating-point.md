# Clock gate: no operating point at ss and -40 C

At the slow-and-cold crossing (ss models, 0.665 V, -40 C) the gate deck `benches/decks/gate.sp` stopped at time zero with en low at the start, because gmin stepping and source stepping both failed and every node was NaN. The tt, ss and ff corners ran. The same deck with the clock gate removed failed in the same way, with ngspice naming the node between the 100 ohm clock resistor and the first buffer inverter, so the cause lies in the solver and the kit models at that crossing, not in the gate. A `.nodeset` on the synchroniser nodes moved the failure to the other enable direction and was dropped. The deck now ramps both supplies from zero over 200 ps, so the operating point is the trivial all-zero state, and the ten clock cycles before the enable edge leave the synchroniser settled. All corners and crossings then ran in both directions.
