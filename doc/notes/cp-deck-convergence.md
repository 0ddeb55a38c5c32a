# Charge pump deck: trim codes with no DC solution

The pump deck solves each pair of trim codes with a fresh nested `dc` sweep. With an earlier version of the new pump, whose reference amplifier had a stacked input pair, one pair at tt failed every stepping method ("Transient op failed, timestep too small"), and the run still printed currents under the failed pair's names and counted all 32 codes as done. The log check of `measure.run_ngspice` caught the error line, so the bench failed rather than reporting them.

With the final pump and no shunts, tt and ss solved every pair directly, but at ff the pairs from codes 4 and 22 found no solution. The first of them ended without any error line, printed empty figures and went on, and the deck's own check on the number of points did not stop it. The deck now sets its point count to zero before each sweep and stops unless the sweep replaced it, and a run of codes 4 and 5 at ff without shunts then exits with code 1. The deck also sets `rshunt=1e12`, which gives the floating internal nodes of the device models a DC path. With it every pair solves at all three corners, some with gmin stepping, the currents move in the sixth digit, and the deck takes 23 to 39 s of CPU per corner.
