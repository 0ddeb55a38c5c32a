# VCO fine range three times wider at ff than at ss

With fixed loads gated at vbn (lvt, twice the tuning fins) and a 3 kohm bias resistor, band 16 tuned over +-17.5% at ff but +-7.2% at ss in `vco_tune.sp`, and at ff the gain was steepest at the bottom of the window. At -40 C and 0.735 V the slvt tuning devices carry 2.5 times their ss current while the tails, set by the beta multiplier, move by less than 20%, so at ff the loads came near the tail current at the bottom of the window, where the ff curve was steepest. A 2.7 kohm resistor raises the tail current, the node capacitors went from 450 to 520 fins to keep the band centres, and the fixed loads now mirror the bias current through their own diode (vfix in vco.sp). In the final stepped band tables band 16 spans +-8.6% at tt, +-7.5% at ss and +-6.9% at ff, and the bands from 0 to 31 span +-5.2 to 11.3% at tt, +-4.1 to 9.0% at ss and +-5.3 to 12.9% at ff. A larger tuning share raised the tt gain near 4 GHz above 4 GHz/V in short runs, so the +-8% aim is missed on the low bands at every corner and on most bands at ss and ff, and stays open.
