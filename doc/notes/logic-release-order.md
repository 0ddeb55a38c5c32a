# Logic: release and restart order

Three points of the sequencer's order were wrong against the plan and are now checked by assertions of `model/pll_model.sv`.

`hold` fell one reference edge after the PFD left reset, so a leading divider's first DN pulse after a release went to the pump's dump node, in the cold start and in the relock after a loss of reference. `hold` now falls on the reference edge that releases the ring and the counter, half a period before `pfd_rst` falls on the falling edge. With the old timing put back in a copy of the tree, the new assertion failed in 40 of the 49 cases of `make logic`, which are every case with a release except the listed miss.

A restart from lock left `ring_reset` low through its gate wait and wrote the new `load` at START while the ring still ran, and `ring_reset` only rose in the band search a cycle later. The restart now raises `ring_reset` three reference cycles after `gate_en` falls, and START writes `load` while the counter is held. With the old order in a copy, the ratio write case failed on the load assertion.

A fault entered from relock with the gate open raised `ring_reset` one reference cycle after `gate_en` fell. A fault now keeps the ring running for the same three cycles as a restart.
