# Loop needed 150 to 200 ns to settle a 100 ps step at the trimmed codes

With the redrawn ring the loop bench runs the loop at the trim code that the pump trim would set (13 at tt, 17 at ss, 21 at ff), where the model gives closed-loop bandwidths near 8 to 11 MHz. In runs with the preset held and 100 ps of phase step (`make loop` with the deck of commit "Loop deck holds vctrl and the integrating node at the preset until the release"), the error crossed zero about 45 ns after the release at every corner, undershot to -29 ps at tt, -47 ps at ss and -26 ps at ff, and came back with a time constant near 100 ns. The divider ran within 0.03% of its target before the release at tt and ff, so the tail is the loop's own second-order settling, and at ss a 0.12% preset error added to it.

Staying inside 20 ps, a fifth of the step, took 150 ns after the release at tt and 135 ns at ff. With 80 ns of lock window after that, each corner would have needed about 340 ns of simulation, 38 minutes of CPU at 6.5 to 7 s per simulated ns, which is past the 30 minutes a corner of the whole-loop form and past CI's CPU budget.

The step is now 50 ps, and the deck corrects the held preset by the divider's measured frequency before the alignment. The model comparison is linear in the step, so its figure does not depend on the step's size.
