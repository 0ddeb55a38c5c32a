# Ring 20% slow with switches under the tails

With the source switches under the tail mirrors in place and the bias's output diode still without one, a stepped run at tt through `ring.band_curves` gave band 16 at 3.321 GHz at vctrl 0.35 V, and the 4.0 GHz target moved from band 16 to band 24. At the middle force level band 31 reached only 4.51 GHz at tt, 4.40 GHz at ss and 4.20 GHz at ff, short of the 4.5 GHz that N = 18 needs. Each switch runs in triode and drops a few tens of millivolts at the mirror's source, which takes that much of the mirror's small gate overdrive.

The bias's output diode now carries a switch of the same kind in series (Nsw3 in bias.sp), so that every mirror of vbn sees the same drop, and the fixed loads' own mirror in vco.sp carries one that is always on. The same stepped run with such a switch added under the diode in the run's netlist gave band 16 at 4.152 GHz at 0.35 V, against 4.106 GHz for the ring before the switches and the doubled fins.
