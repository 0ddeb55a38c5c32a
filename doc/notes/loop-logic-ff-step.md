# Loop under the logic stalled at ff with a 4 ps step

The first `make loop CORNER=ff` under the logic (band 15, trim code 19, seed 9, 4 ps step) stopped at 22.15 ns with "Timestep too small; time = 2.2149e-08, timestep = 5e-24: cause unrecorded", about 1 ns after the logic let the ring start at the force level. tt had run through at 4 ps, and the earlier loop deck and the ring's stepped runs had stalled at ff at 4 and 5 ps as well (loop-time-step.md, vco-sweep-time-step-ff.md). The loop deck now takes its largest step per corner: 4 ps at tt and ss, 3 ps at ff, and 2 ps at a corner that is not listed. At 3 ps the ff run went through the ring's start, the release and lock to 500 ns.
