# Loop under the logic: a shorter run that ended before the tail settled

The loop under the logic runs 457 to 541 ns, because the logic releases the PFD at whatever phase the restarted divider has (0.28 to 0.94 ns of first error) and its lock detector counts 64 clean cycles before the 20-cycle window. One attempt shortened it. The deck stopped on the divider's first edge after the ring's restart, predicted the next divider edge from the ring's last period, and moved the reference so that its next edge fell 50 ps before it. The lock count was passed down to the logic as a parameter and set to 16, then 32, in the bench.

The alignment worked. The first error was 43.1 ps at tt and 36.1 ps at ss, and the sequencer took the one stretched reference period without a retry, lor or fault. With 16 clean cycles the tt run failed the drift check (74.4 ps projected over 200 cycles) and the ss run settled only 119.9 ns after the release, inside the window. With 32 cycles the runs stopped at 286 ns, and the tt bench cost 24.5 CPU minutes to its end against 31.2. The tt run still failed the drift check (35.8 ps projected), because the filter's tail (R·C1 of 138 ns), driven by the ring's start offset and the mismatched pump, was still moving in the window. The ss run passed every lock check (lock_error 10.0 ps, spur -60.3 dBc) and then failed the model comparison, because the start offset of -13.7 MHz carried the error from 36 ps to 96 ps before it fell. At ff the deck's stop at the end of the lock window did not fire.

The loop bench keeps the 64-cycle count and the start from the logic's own release. A shorter run needs a start nearer the lock voltage, so that the tail is small, and a model comparison that takes the frequency offset of the start.

The first error is now set ahead along the ring's drift at the force level, and the lock count of the bench is 24 (loop-logic-aligned-start.md).
