# Model start offset read across the ring's restart

The first complete loop run under the logic at tt (`make loop CORNER=tt`, band 12, trim code 13, seed 6, 4 ps step) locked and passed its lock checks, and then failed in the model comparison with "the model's error never crosses zero". The bench gave the model a start offset of -2695 MHz. The offset was read from the last two divider edges before the PFD's release, as in the earlier deck, but the logic now stops the ring for two reference cycles before that release. One of the two edges was the counter's early edge 0.83 ns after the restart and the other the last edge before the stop, 12.3 ns apart.

The offset is now read from the last two divider edges before ring_reset rises for the restart, where the ring still runs at the force level. On the same run's data this gives +1.85 MHz, and the model comparison completes.
