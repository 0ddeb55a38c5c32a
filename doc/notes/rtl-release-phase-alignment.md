# Relock pulled vctrl past the pump's compliance at N = 12

The logic bench's case lor_n12_phase2 failed on the model's compliance assertion: after a 200 ns loss of reference at N = 12, vctrl averaged 0.540 V over a reference period during the relock, above the 0.522 V to which the pump holds its current at tt. The loop at N = 12 runs on band 4, whose gain is only 1.38 GHz/V, with trim 18. The ring ran free through the loss, so the first comparison after the release could start anywhere in the 4 ns period, and pulling a phase error of nearly a period at that gain takes a swing of about 0.2 V on vctrl.

The sequencer now holds the ring and the counter in reset for two reference cycles in the release after calibration and after a loss of reference, and lets both go on a reference edge, so that the divider starts in step with the reference. The transistor counter raises div about one prescaler cycle after it leaves reset (0.66 ns at ss in the loop deck, see loop-ring-start-release.md), not a whole count later, so a PFD released on that same edge would meet the early div edge first and start from a phase error of most of a period. The PFD's release is therefore held to the falling edge of the reference half a period later, where it meets the next reference edge before the next div edge, and the model's counter now makes its first div edge one prescaler cycle after the start, like the transistor counter. With both changes every case of `make logic` passed on the tt fit, and the relock after a loss at N = 12 took 0.37 µs, against 0.51 to 0.56 µs before.

The assertion itself was first written on every 500 ps sample of vctrl, which counted the charge of single acquisition pulses on C2 at cold start. It now holds the mean of vctrl over each reference period.
