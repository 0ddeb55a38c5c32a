# VCO fine range three times wider at ff than at ss

With fixed loads gated at vbn (lvt, twice the tuning fins) and a 3 kohm bias resistor, band 16 tuned over +-17.5% at ff but +-7.2% at ss in `vco_tune.sp`, and at ff the gain was steepest at the bottom of the window. At -40 C and 0.735 V the slvt tuning devices carry 2.5 times their ss current while the tails, set by the beta multiplier, move by less than 20%, so at ff the loads came near the tail current at the bottom of the window, where the ff curve was steepest. A 2.7 kohm resistor raises the tail current, the node capacitors went from 450 to 520 fins to keep the band centres, and the fixed loads now mirror the bias current through their own diode (vfix in vco.sp). Band 16 then spans +-8.3% at tt, +-6.2% at ss and +-6.4% at ff in stepped runs. The ss figure is below the +-8% aim; a larger tuning share raises the tt gain above 4 GHz/V, so the spread between the corners is left open.
