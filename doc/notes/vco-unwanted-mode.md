# Unwanted mode not sustained

`vco_mode.sp` holds the eight ring nodes at one instant of the unwanted mode for its operating point, with stage k's differential level at sin(112.5 - 135 k degrees) of 0.3 vdd about 0.52 vdd, and then runs 8 ns with reset low. In a run on band 16 at tt during the redesign, the differential levels collapsed toward zero within 50 ps, and by 0.3 ns the ring ran in the wanted mode with a lag of 0.1255 cycle, which held to the end of the run. The pattern did not last a single cycle. `ring.unwanted_ratios` reports such a run as falling back into the wanted mode, with ratio 0, and writes the outcome of each band to modes.txt.

The final ring gave the same outcome at every corner and band run, at vctrl 0.5 vdd, over the last 3 ns of each run:

| corner | band 0             | band 16            | band 31            |
|--------|--------------------|--------------------|--------------------|
| tt     | wanted, 2.4180 GHz | wanted, 4.4732 GHz | wanted, 5.8611 GHz |
| ss     | wanted, 2.5789 GHz | wanted, 4.4053 GHz | wanted, 5.6231 GHz |
| ff     | wanted, 2.1621 GHz | wanted, 4.1883 GHz | wanted, 5.8194 GHz |

Every run ended at a lag of 0.125 cycle, so every ratio is 0 with the outcome "wanted". The count ranges of the logic therefore meet no unwanted-mode frequency from these runs, but a pattern with a stronger start, such as a kick held for several cycles, was not run.
