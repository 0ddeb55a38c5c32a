# Time step stalled at the reference driver

The first whole-loop runs at tt stopped with "Timestep too small" at the node between the reference source's resistor and the first bench inverter, once at 59 ns and once at 90 ns. That node held only one gate behind 100 ohm, a time constant well under a picosecond, and the trapezoidal step could not resolve it at an edge. The reference source now has 1 kohm and 10 fF, which gives 10 ps edges at the driver, and the loop deck runs at the default reltol.
