# Model comparison on a start led by the frequency offset

The model comparison scaled both responses by the first phase error and ended its window at the model's first zero crossing. With the aligned start of a short loop run (commit 269a4f6, ss, first error 36 ps, start offset -13.7 MHz) the error rose to 96 ps before it fell, and the bench failed with "the model's error never crosses zero". A start led by the offset decays onto the loop's slow tail and need not cross zero within the run. Both responses are now scaled by the model's largest error, the half time is taken after each response's own peak, and where the model does not cross zero the window ends with the measured record. The first form of that window ran to the model's last point, and a test whose measured times came from the same grid by subtraction was refused because the last time lay 1e-24 s beyond the measured record, so the window is bounded by the measured record's last time.

The capacitance on vctrl, read on the first pump pulse after the release, came out at 26.6 pF at tt and 6559 pF at ff in the runs of commit bbc063e, against 2.4 pF at ss. Both starts had the divider ahead of the reference (first errors of -27 ps and -450 ps). The sequencer lifts hold on the reference edge one cycle after pfd_rst falls, so a pulse started by an earlier divider edge goes to the pump's dump node and vctrl stays flat (0.36727 V before and after the 470 ps DN pulse at ff). The read window also assumed a lagging divider and opened at the reference edge. The bench now reads the second pulse where the divider leads, opens the window at the earlier edge, and refuses a reading whose sign is against the pump's. A positive step pumps vctrl down, because the ring's gain is negative. On the same data the second pulse gives 1.29 pF at tt and 0.94 pF at ff.
