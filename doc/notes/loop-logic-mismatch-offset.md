# Loop on the worst pump seed holds its phase error outside 20 ps at ss

`make loop CORNER=ss` under the logic (band 12, trim code 17, seed 9 with -12.98% UP/DN mismatch at 0.325 V, 4 ps step) declared lock at 381.1 ns and was refused with "error never settles within 2e-11". The first comparison after the release started at 942 ps, because the counter's first div edge comes about 0.9 ns after the ring's restart. The error undershot to -125 ps at 185 ns and then crept back, from -40 ps when lock was declared to -30.5 ps at the run's end of 473 ns. A fit of a constant and one exponential to the last 40 errors gives a time constant of 95 ns towards about -24 ps, so a longer run would not bring the error within 20 ps. The lock detector counts a clean cycle while the pulses stay under its 200 ps delay, so it declared lock far outside the 20 ps band.

The offset is set by the mismatched pump. The earlier bench's nominal instance held its error near 15 to 17 ps at every corner (sign-off run of commit a5bc68e), and at tt the worst seed (6, +18.6%) moved the lock error to 2.5 ps, while at ss the seed's negative mismatch moved it the other way. This is a design finding and is not fixed in the bench, whose checks stay as they are. Holding 20 ps on the worst of ten seeds needs the pump's UP/DN match of mismatch-pump-budget.md, or a smaller static offset of the nominal loop.
