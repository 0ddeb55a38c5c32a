# Unwanted mode not sustained

`vco_mode.sp` holds the eight ring nodes at one instant of the unwanted mode for its operating point, with stage k's differential level at sin(112.5 - 135 k degrees) of 0.3 vdd about 0.52 vdd, and then runs 8 ns with reset low. On band 16 at tt the differential levels collapsed toward zero within 50 ps, and by 0.3 ns the ring ran in the wanted mode with a lag of 0.1255 cycle, which held to the end of the run. The feed-forward pairs give the unwanted pattern no gain, so it does not survive even one cycle. `ring.unwanted_ratios` reports such a run as falling back into the wanted mode, with ratio 0, and writes the outcome of each band to modes.txt.

| corner | band 0 | band 16 | band 31 |
|--------|--------|---------|---------|
