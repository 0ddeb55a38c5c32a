# Loop run past its CPU limit from a start at the force level

The loop bench now runs the transistor loop through ngspice's pipe mode, checks the loop every 20 reference cycles from the first window after the output gate opens, and steps the reference once the checks pass, then runs 25 reference cycles more. Its first runs kept the start of the aligned release: vctrl and the filter's integrating node at the middle force level, and the first comparison set ahead along the ring's drift at that level. Every corner passed the settling checks at its first stop, and the runs are listed in the table below (`benches/pll_bench.py loop` of commit a2d1aa5 on the logic of commit cdad4b0, schematic, worst pump seed, three corners at once beside the runs of other benches).

| Corner | Ring's offset at the force level | First error | Logic lock | Phase step | Stop | Loop run CPU | Bench CPU |
|---|---|---|---|---|---|---|---|
| tt | 112.8 MHz | -1080.9 ps | 286.9 ns | 381.8 ns | 481.8 ns | 37.9 min | 39.8 min |
| ss | -2.7 MHz | -30.3 ps | 161.8 ns | 256.7 ns | 356.7 ns | 25.0 min | 26.5 min |
| ff | 26.1 MHz | -378.3 ps | 194.0 ns | 288.9 ns | 388.9 ns | 39.3 min | 41.6 min |

The runs at tt and ff passed the 30 CPU minutes that one loop run may take. At tt the ring runs 112.8 MHz fast at the force level, the pump must move the integrating node by 25 mV before the phase error can fall, and the logic's lock came 237 ns after the release. At ff the 3 ps step costs 5.9 to 6.1 CPU seconds a simulated ns under this load.

The run now starts near the lock point. The integrating node starts at a preset from which the force's pull through R and the force path ((R + FORCE_R) x C1, 137.6 ns at tt) during the logic's 32.0 ns of force_mid leaves it at the lock point of the band's curve, with the vctrl node's share of the charge added. At the early div edge after the ring's restart the bench reads the integrating node and vctrl at the ring's stop, takes the voltage on which they meet, and aims the first comparison from the curve's frequency there. One run to 200 ns at tt with the node preset to 0.3848 V and no lead along the drift put the integrating node at 377.2 mV at the release and vctrl at 374.1 mV 11 ns later, against 375.4 mV at the lock point, and the logic declared lock at 161.7 ns instead of 286.9 ns.

## Runs from the preset start

The runs of `make loop` from the preset start are listed in the table below (schematic, worst pump seed, two or three corners at once beside the runs of other benches). Commit 83ab579 aimed the first comparison at 20 ps plus the model's lead, and commit 36d6577 at 100 ps plus the lead, so that the first pump pulse would carry a charge that its check could read.

| Commit, corner | First error | Logic lock | Phase step | lock_error_ps | Static offset | model_error_pct | Loop run CPU |
|---|---|---|---|---|---|---|---|
| 83ab579, tt | 1.07 ps | 161.7 ns | 256.6 ns | 8.65 | -8.22 ps | 7.34 | 26.7 min |
| 83ab579, ss | -24.82 ps | 161.8 ns | 256.7 ns | 19.68 | -15.23 ps | 6.63 | 25.7 min |
| 36d6577, tt | 78.38 ps | 161.6 ns | 256.6 ns | 19.97 | -16.40 ps | 2.96 | 27.0 min |
| 36d6577, ss | 55.15 ps | 161.7 ns | 256.7 ns | 31.77 | -25.47 ps | 14.27 | 25.6 min |
| 36d6577, ff | 103.5 ps aimed | | 256.5 ns | | | | refused at 36.1 min projected |

At tt the logic declared lock 125 ns sooner than from the force level, and at ss at the same time. A first error of 100 ps was a mistake. The loop answers it like the phase step itself, with an overshoot of about 17% that decays with the filter zero's time constant, and 200 ns after the release the tail still held 5 to 8 ps. With the static offset it took lock_error_ps to 19.97 ps at tt and 31.77 ps at ss, past the lock row's 20 ps, while every settling check passed. The start is back at 20 ps, and the first pulse is checked by hold and by its sign where it is wider than the reset pulse (loop-first-pulse.md). At ss the preset start also leaves a tail of its own. The integrating node settles 1.5 mV above the 4.0 GHz point that the band's six-point curve gives, and the node, preset on that point, was still moving at the phase step.

At ff the ring cost 6.6 CPU seconds a simulated ns under the load of these runs, so the run had used 25 minutes at its settled stop, and the step's response was refused. No form of this run fits 30 CPU minutes at that rate, since lock after 24 clean cycles, the first settled window and the response take at least 250 ns after the release.

## A verdict by count

A run whose settling steps and phase step were refused on its measured CPU time would pass on a quiet machine and fail on a loaded one, so the bench's verdict hung on the machine's speed. The settling steps are now limited by count (at most three steps of 20 reference cycles after the first window), the run goes 18 reference cycles past the step, 20 ns beyond the latest first zero crossing of the model seen at the corners (52 ns at ss), and the run's CPU time is printed as loop_run_cpu_min and recorded against its 30 minutes (commit deecba7).

In the sign-off run of commit deecba7 in CI the ss run then found 17 of the 18 phase errors that its comparison takes after the step, because the run stopped on the reference grid and the last pair was not complete, and the bench failed at ss. The run now goes one reference cycle past the comparison (commit 68ef4d3), and the ss run of that commit with `make loop CORNER=ss` is listed in datasheet section 6.3.
