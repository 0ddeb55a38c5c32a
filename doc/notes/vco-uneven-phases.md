# VCO phases bunched at high vctrl

On band 8 at vtune 0.45 V, `vco_tune.sp` at tt reported a ph0-to-ph1 delay of 0.26 cycle instead of 0.125, with stages 1 and 2 switching together. The frequency then rose again above vtune 0.325 V, so the tuning curve was not monotonic. With the tuning loads nearly off, the 8-fin cross-coupled pair and a feed-forward pair at half the main pair pulled the ring into a lopsided pattern. A 4-fin cross-coupled pair and a feed-forward pair at a third of the main pair (32 of 96 fins) give 0.125 cycle at every band and vctrl measured.
