# Charge pump: UP and DN apart at the window ends at ss

A DC sweep of vctrl with the pump of commit ad4ea60 (codes 4, 8, 16, 24 and 31, both pulses held closed, each current taken against a pump with both open) gave at ss a mismatch of +3.3% at code 4 and 0.20 V, -2.5% at code 31 and 0.45 V, and -6.1% at code 16 and 0.50 V, while tt and ff stayed within 1.4%. Three causes were found, each by changing one part of a copy of the pump.

The matching amplifier did not hold the replica at vctrl. At ss and code 16 the replica sat 21.6 mV above vctrl at 0.20 V and 12.7 mV below it at 0.45 V, where the sink or the source is close to the edge of saturation and a few millivolts move its current by percent. Each half of the amplifier had a mirror load whose diode level sat tens of millivolts from vbn, and with one short device per branch the gain was too low to hide that. Each half now carries 2.5 µA a side into a load drawn like a unit sink (p half) or a unit source (n half), so the diode level is the level vbn needs, and the input pairs have four fins. At ss the replica now sits 2.5 mV above vctrl at 0.20 V and 3.5 mV below it at 0.45 V, and at tt within 0.4 mV.

The shared steering switch had 24 fins for every code, so its drop per unit was a sixth of the replica's at code 4 and 1.3 times it at code 31. Each bit now steers through its own pair with one fin per unit, as the replica does. With the amplifier replaced by an ideal gain of 1000 (a diagnostic copy only), the mismatch left at ss was at most 1.7% (code 4, 0.45 V), most of it the leakage of the cleared bits, which is 0.16 µA from the sources and 0.05 µA from the sinks at code 0 and 125 °C.

The reference amplifier had 21.6 mV of offset at ss, so the unit current was 13% above 0.25·vdd/Rset. Its diode level sat 20 mV below vbp, and stacking the input pair did not change the offset. With the mirror load stacked in three, the diode level moves up to vbp and the offset is -1.0 mV at tt, 4.0 mV at ss and 1.2 mV at ff.

Two other changes were tried and dropped. Two fins per unit in every switch and in the replica's switches cut the droop at 0.45 V only from 8.1% to 7.4% at ss and raised the mismatch to 2.4%. Two fins per unit in every source and sink moved vbp up by 40 mV, which raised the reference offset to 32 mV at tt.

With the three changes, `python3 benches/blockdecks.py --corner CORNER pump` gives a worst mismatch over codes 4 to 31 at 0.20, 0.325 and 0.45 V of +1.6% at ss, 0.04% at tt and -0.02% at ff. At code 16 both currents stay within 10% of their mid-window value from 0.09 to 0.52 V at tt, 0.10 to 0.46 V at ss and 0.09 to 0.56 V at ff. At ss the source still loses 8% of its current between 0.325 and 0.45 V, because its two stacked devices and switch need about 0.2 V.
