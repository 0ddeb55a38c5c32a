# Trim bench picked another band than the model at ff

The first trim bench (commit b7555af) applied the logic's band search and trim to unrounded counts. At ff (commit ea5cc00) it kept band 14 with trim code 21, 8.445 MHz and 54.09 deg, while the blocks bench's model at N = 16 kept band 15 with trim code 19, 10.463 MHz and 56.02 deg (both model, from schematic runs). Bands 14 and 15 counted 126.19 and 129.96 in the search window, 1.81 and 1.96 counts from the target of 128. The logic holds whole counts, each within one of the unrounded count, so the nearer band is decided by the phase of the ring at the window's start: 126 against 129 keeps band 15, and 127 against 130 keeps band 14. The trim code is decided in the same way near a rounding boundary of 1434 / gain, and in the model the forced vctrl is still settling when a trim window starts, which moves a count by up to about 0.4 at ss.

The bench now evaluates every start that whole counts within 0.5 of the unrounded count, and one above, allow (commit 1b208b6). Its rows take the least and greatest bandwidth and the least phase margin over those starts, and the model's start is one of them at tt, ss and ff (doc/notes/trim-bench.md).
