# Model and transistor step responses disagree

The first `make loop CORNER=tt` with the model comparison printed model_error_pct = 97.4 (RMS difference 31.5%, times to half the step 12.4 ns in the model and 24.6 ns in the transistor loop). The same comparison on the ss run gave 207%. The model was fitted from band 19's tuning curve (-4.28 GHz/V at the preset), the pump at code 16 (37.9 uA up and down), the filter at the corner (6.0 kohm, 16 pF, 0.9 pF) and the reset pulse measured in the run (32.8 ps).

Two causes were found in the run. First, vctrl carries about 1 pF besides C2. The first pump pulse after the release delivers 4.1 fC and moves vctrl by 2.0 to 2.1 mV within 0.4 ns, which gives 1.9 to 2.0 pF on the node against the filter's 0.9 pF, so the ring's control input and the pump's output halve the proportional kick of the model. Second, the loop does not start in lock. With the PFD held, vctrl settles 1 mV above the preset under the charge of the ring's start, and the divider runs at 4005.5 ps, so the phase error first stays at 100 ps for one cycle before it falls.

A model with 1.95 pF for C2 still gave 49%, because it has no frequency offset at the step. No fix is made yet. The model would need the load on vctrl, and the bench would need either a preset corrected for the start's charge or the model a start frequency offset.

## Records

The attempts at the model_agreement row are listed below.

| Attempt | Run | Model fit | model_error_pct |
|---|---|---|---|
| 1 | `make loop CORNER=tt`, first ring, 100 ps step, trim code 16 | tuning-curve gain, pump current, filter at the corner | 97.4 at tt, 207 at ss |
| 2 | the same run | C2 taken as 1.95 pF, the node capacitance read by hand from the first pulse | 49 at tt |
| 3 | clean-clone CI run of commit a5bc68e, redrawn ring, 50 ps step, trimmed codes | node capacitance from the first pump pulse and the ring's frequency at the release | 43.8 at ss; 6.0 at tt and 4.5 at ff computed from the same run's loop data, whose benches had stopped at the lock slope check |
| 4 | `make loop` under the logic with the aligned start, schematic, pump of commit 5713cd0, tt on a766d76, ss on bbc063e, ff on 0bcb12b | node capacitance from the first pump pulse that the pump delivers, start offset and first error of the run, both responses scaled by the model's peak | 199.8 at tt, 23.3 at ss, 8.7 at ff |

At ss the capacitance read from the first pump pulse came out at 13 pF, which cannot be the node's, so the fit at ss is wrong rather than the loop. Without that fit the figure at ss is 55%. The cause is not found yet, and the row stays pending.

With the start of the logic's aligned release (loop-logic-aligned-start.md) the model follows ff within 8.7% (peak -485.7 ps against a first error of -449.7 ps, start offset +63.4 MHz, node 0.94 pF). At ss it gives 23.3%, held by the time to half the peak, while the RMS difference is 11.4%. The transistor loop there crosses zero about 9 cycles after the model does, and a node of 3 pF instead of the 2.4 pF read would bring the figure to 12%, so the node reading at ss is the first suspect. The sequencer lifts hold on the first comparison's reference edge, so part of the first UP pulse may go to the dump node, which the reading counts as charge on vctrl. At tt the start is only -27.4 ps from a 1.85 MHz offset, and the transistor error then stays between -30 and -11 ps for 40 cycles near its static offset (lock_error 13.4 ps), which the model does not hold, so the comparison measures the offset rather than the response. The row stays unmet at tt and ss.

## Phase step from a settled loop

The comparison now uses a defined disturbance. Once the loop bench's own checks find the loop settled, it moves the reference's edges 100 ps later during the reference's low phase and runs 25 reference cycles more. The model is built from block runs alone, with the capacitance on vctrl from its own deck (loop-vctrl-node.md), is run to its own lock with the pump's mismatch and stepped by -100 ps from there, less its static error. The transistor response is taken less its mean error over the 20 cycles before the step. The RMS difference up to the model's first zero crossing and the difference of the times to half the step are each a share, and model_error_pct is the larger. The records of this comparison are listed in the table below (schematic, worst pump seed).

| Attempt | Run | Start | model_error_pct at tt, ss, ff |
|---|---|---|---|
| 5 | `benches/pll_bench.py loop` of commit a2d1aa5 on the logic of commit cdad4b0 | aligned at the force level, runs of 357 to 482 ns, tt and ff past 30 CPU minutes | 1.00, 1.79, 14.98 |
| 6 | `make loop` of commit 83ab579 | preset near the lock point, 20 ps | 7.34, 6.63, ended before the step |
| 7 | `make loop` of commit 36d6577 | preset, 100 ps | 2.96, 14.27, run refused at 36.1 CPU minutes projected |
| 8 | `make loop` of commits 4306c96 (tt, ss) and ed1fb42 (ff) | preset, 20 ps | 7.34, 6.63, step left out at 32.7 CPU minutes projected |

Every figure is under 20%. From the preset start the step comes about 95 ns after lock, while the loop's slow tail still moves the error, by about 0.05 ps a cycle at tt and 0.3 ps at ss. That drift enters the transistor response after the step, and the figures are 7.3% and 6.6% where the longer runs from the force level gave 1.0% and 1.8%.
