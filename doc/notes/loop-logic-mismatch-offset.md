# Loop on the worst pump seed holds its phase error outside 20 ps at ss and ff

`make loop CORNER=ss` under the logic (band 12, trim code 17, seed 9 with -12.98% UP/DN mismatch at 0.325 V, 4 ps step) declared lock at 381.1 ns and was refused with "error never settles within 2e-11". The first comparison after the release started at 942 ps, because the counter's first div edge comes about 0.9 ns after the ring's restart. The error undershot to -125 ps at 185 ns and then crept back, from -40 ps when lock was declared to -30.5 ps at the run's end of 473 ns. A fit of a constant and one exponential to the last 40 errors gives a time constant of 95 ns towards about -24 ps, so a longer run would not bring the error within 20 ps. The lock detector counts a clean cycle while the pulses stay under its 200 ps delay, so it declared lock far outside the 20 ps band.

`make loop CORNER=ff` (band 15, trim code 19, seed 9 with -19.54% at 0.45 V, 3 ps step) failed in the same way. Its first comparison started at 280 ps, the ring being 63 MHz fast at the force level, and the error undershot to -423 ps. Lock was declared at 449.1 ns, and over the last 20 reference cycles the error sat flat between -34.3 and -33.9 ps, a settled static offset.

The offset is set by the mismatched pump. The earlier bench's nominal instance held its error near 15 to 17 ps at every corner (sign-off run of commit a5bc68e), and at tt the worst seed (6, +18.6%) moved the lock error to 2.5 ps, while at ss and ff the seed's negative mismatch moved it the other way. This is a design finding and is not fixed in the bench, whose checks stay as they are. Holding 20 ps on the worst of ten seeds needs the pump's UP/DN match of mismatch-pump-budget.md, or a smaller static offset of the nominal loop.

The pump was then redrawn (pump-matching-second-attempt.md). On its worst seed at the trim code (-3.85% at tt, 2.46% at ss, -4.59% at ff) the loop under the logic holds lock_error 13.45, 8.83 and 5.87 ps at tt, ss and ff in the sign-off run of commit ce81ffc, with the aligned start of loop-logic-aligned-start.md.
