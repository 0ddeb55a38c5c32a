# Trim bench ring curves off the table at ff

With whole counts (commit 1b208b6) the trim bench at ff held the model's start, band 15 with trim code 19, but gave Kvco 2.312 GHz/V and 10.207 MHz where the blocks bench's model gave 2.372 GHz/V and 10.463 MHz (both model, from schematic runs of commit ea5cc00 and 1b208b6). Its band 15 read 4.3417, 4.1803, 4.0614, 3.8914 and 3.8682 GHz at 0.200, 0.294, 0.3675, 0.441 and 0.450 V, against 4.3432, 4.1858, 4.0654, 3.8910 and 3.8690 GHz in the blocks bench's table. The stepped run takes a band's voltages upward or downward in turn, and the trim run had taken band 15 upward while the table run, which starts at band 0, takes odd bands downward. At ff the points at 0.294 and 0.3675 V moved by 0.13% and 0.10% with the direction, more than the 1e-4 scatter between table runs recorded in blocks-bench-cost.md, and the slope between 0.3675 and 0.441 V by 2.5%.

The trim runs now take every band in the direction of the table runs, even bands upward (commit 4a27240). Band 15 at ff then equals the table to four digits, and Kvco, bandwidth and margin equal the blocks bench's N = 16 line. The direction dependence of the stepped ring runs at ff was not looked into further, and it bears on the table of the blocks bench in the same way.
