# PFD: reset pulse close to its limit at ss

With a delay chain of two 1-fin inverters and 2-fin reset devices, `benches/decks/pfd.sp` gave a reset pulse of 41.5 ps at tt and 56.6 ps at ss, within 4 ps of the 60 ps limit. The pulse is mostly the loop through the coincidence NAND, the chain, the reset NAND, the discharge of the precharged node and the recharge of the evaluated node, and the slow corner stretches every stage of it. The chain and the reset path were widened (2-fin chain, 3-fin coincidence NAND and reset discharge, 3 and 4-fin reset NAND). The pulse is now 33.7 ps at tt, 45.4 ps at ss and 26.1 ps at ff, and a 10 ps lead at ff still gives 0.53 fC of the 0.51 fC expected, so no dead zone is seen.
