# VCO stage held at mid-rail with the tuning loads off

On band 0 with vctrl at 0.7 V, `vco_tune.sp` at tt counted fewer than three ph0 edges in 8 ns. The waveforms showed stages resting with both outputs near 0.31 V for several nanoseconds before moving on. With the tuning loads off, the cross-coupled pair was stronger than the 20-fin base tail, and the input pairs sat in weak inversion with the tail node at 0.43 V. A 2-fin always-on PMOS load on each output and a cross-coupled pair reduced from 8 to 4 fins keep every band oscillating at vctrl = vdd.
