# Loop run refused at its own end

The first loop runs that stopped 150 ns after the release (at tt and ss, 2 ps step) ran to the end and were then refused with "run stopped at 2.01101e-07 s before its end at 2.01101e-07 s". The bench wrote the stop time into the deck in nanoseconds with three decimals, so the deck stopped up to 0.5 ps before the time that the end check expected, which is more than the check's relative slack of 1e-6. The old fixed stop of 300 ns hid this, because it needed no rounding. The deck now takes the stop time in picoseconds with two decimals, the same as the reference delay and the release.
