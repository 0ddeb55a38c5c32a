# VCO gain doubled when the tuning loads went to 20 nm

The first redraw at the one gate length put each tuning load as a single l=20n slvt device over a band switch, with no other load beside the cross-coupled pair and a one-fin floor. `vco_tune.sp` at tt gave 4.70, 4.20 and 3.43 GHz on band 16 at vctrl 0.20, 0.325 and 0.45 V, a gain of -4.0 GHz/V at the bottom of the window and -6.2 GHz/V at the top, and band 31 spanned 6.34 to 4.15 GHz (-8.8 GHz/V on average). A short device carries 8 to 15 times the current of the old l=320n device per fin, and its current falls from 15 to 2.5 uA per fin over the window, so the loads set the stage's swing everywhere and the frequency followed the logarithm of a current that shrinks sixfold. Each load branch now also holds a fixed lvt device, biased from a copy of the bias current, which carries about half of the branch current at mid window. The fixed devices have three to three and a half times the fins of the tuning devices beside them.
