# Loop under the logic from an aligned start

The loop deck keeps the logic's own sequence: band and trim from the start that the logic reaches on the bench's ring runs (the model's cold start when the runs below were made, doc/notes/loop-start-cost.md), vctrl and the filter's integrating node at the middle force level until the logic lifts hold. Where the logic stops the ring for the release, the control block reads the divider period at the force level. It stops again on the counter's early div edge after the restart and moves the reference, so that the first comparison starts from

    first error = align + gain x (divider period - 4 ns)

with align = 20 ps. A ring that is slow at the force level makes the error grow by the period's excess every cycle, and the integrator must take up that frequency with charge. Starting the error ahead in the same direction lets the pump deliver that charge from the first cycle, so the slow tail of the type-II loop (R·C1 of 96 to 138 ns) is left small. The bench chooses the gain before the run: the loop model, fitted with the band's gain at lock, the pump's currents at the trim code on the mismatch seed and the corner's filter, is started at each gain from 0 to 24 cycles with the offset that the band's curve predicts at the force level, and the gain that stays soonest within 20 ps is taken. An offset under 10 MHz is taken at 10 MHz, because the gain belongs to the loop. The bench also builds the logic with a lock count of 24 clean cycles (LOCK_CYCLES of pll_ctrl, whose default of 64 is unchanged).

## Runs

The runs of `make loop` with the aligned start are listed below. All are schematic, on the pump of spice/cp.sp from commit 5713cd0 and the worst of ten pump seeds, with three corners running at once beside other work.

| Corner | Commit | Seed, mismatch | Predicted offset | Gain | First error | Start offset read | Release | Lock | Stop | Settle after release |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | bbc063e | 4, -3.85% | 2.1 MHz | 22 | -27.4 ps | 1.85 MHz | 50.0 ns | 162.0 ns | 254.0 ns | 75.9 ns |
| ss | bbc063e | 4, +2.46% | -16.7 MHz | 24 | 337.1 ps | -13.75 MHz | 50.1 ns | 217.7 ns | 309.7 ns | 115.6 ns |
| ff | bbc063e | 10, -4.59% | 57.8 MHz | 7 | -449.7 ps | 63.4 MHz | 49.5 ns | 237.8 ns | 329.8 ns | 132.3 ns |

The tt and ff runs were repeated on commits a766d76 and 0bcb12b, whose changes touch only the model comparison, and gave the same loop figures to the last digit. Every lock check passed at every corner. Over the lock window the drift check gave 10.1, 12.9 and 14.3 ps and lock_error 13.4, 8.8 and 5.9 ps at tt, ss and ff, with spurs of -79.5, -73.8 and -60.7 dBc. At ff the ring runs 63 MHz fast at the force level, and even with the first error set ahead along the drift the error needs 132 ns to stay within 20 ps, so ff locks latest.

## Time step

The tt run was repeated at a 5 ps step with the same seed and gain. The lock window's figures stayed close (lock_error 12.4 against 13.4 ps, drift 9.9 against 10.1 ps, spur -80.6 against -79.5 dBc, power 1.1112 against 1.1107 mW) and the loop cost 3.42 s of CPU per simulated ns against 3.87 s. The ring's divider period at the force level moved from 3998.15 ps to 3998.89 ps, the PFD's reset pulse from 33.5 ps to 35.1 ps, and with them the first error from -27.4 ps to -11.3 ps and the settling from 75.9 ns to 3.9 ns. At ss the same repeat cost 3.09 against 3.68 s per ns, and the ring's start offset moved from -13.75 MHz to -14.99 MHz, the first error from 337.1 ps to 367.1 ps and the drift check from 12.9 ps to 15.8 ps, while lock_error (9.4 against 8.8 ps), the spur (-72.9 against -73.8 dBc) and model_error_pct (24.1 against 23.3) stayed close. The deck keeps 4 ps at tt and ss and 3 ps at ff (loop-logic-ff-step.md), since a saving of 12 to 16% does not pay for a ring whose frequency moves with the step.
