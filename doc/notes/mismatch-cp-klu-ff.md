# Pump deck: no DC solution at ff for seed 1 under KLU

A sweep of the pump deck over codes 4 to 31 at ff with the offsets of seed 1 stopped with "cp: codes 14 and up solved at fewer than six points". Gmin and source stepping both failed, with singular-matrix warnings at `xrest.trim0_n` and at an internal node of `xrest.nmn3`. The pair 14 and 15 failed in a run of its own too, and the other nine seeds solved every code.

The circuit has a solution there. The same rendered deck with `.options rshunt=1e12` and without `klu` solved both codes with dynamic gmin stepping and gave UP 39.26 µA and DN 41.57 µA at code 14 and 0.325 V (-5.7%). The failure is a KLU convergence failure on the pump that has both switches open.

The deck is left as it is, so any run that meets it fails loudly. The blocks bench's mismatch runs use codes 4 to 7, which solved at every seed and corner. A `worst_seed` search at ff for a trim code of 14 or 15 would fail on seed 1 until the deck solves that pair.

## Fallback to Sparse

The redrawn pump of doc/notes/pump-matching-second-attempt.md meets the same failure inside the blocks bench at ff (seed 2, codes 6 and 7). `blockdecks.run_pump` now runs such a pair again on its own with `sparse=1`, which makes the deck call `option sparse` before its sweeps. The pairs before and after it are run again under KLU. A probe on ngspice 45 showed that `option sparse` in `.control` switches the solver ("Using SPARSE 1.3"), and that a following `reset` brings KLU back from `.options`, so the deck never resets. A pair that Sparse does not solve either, or a Sparse run whose log names KLU, stops the bench.
