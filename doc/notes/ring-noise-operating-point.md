# Held-ring operating point at the eight bias points

The first blocks run at ff (-40 C) with the ring held at 8 bias points (phases k/8, 150 steps a cycle in the kick run) stopped with "Transient op failed, timestep too small" in the capacitance run. At bias point 2 every analysis failed dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point, with "trouble with node rst". The deck then skipped direct Newton (`noopiter`). At tt the same setting sent bias points 2, 3, 6 and 7 through two failed gmin methods to source stepping, about 2.3 s of CPU per analysis against 0.3 s for the others. The 12 bias points of the earlier runs had all converged by gmin stepping, so the failures depend on the exact held voltages.

The analyses of the troubled bias points were run again from copies of the failed decks with other options. The table below gives how each operating point was reached and the CPU time of the rerun on this machine.

| rerun | analyses | `noopiter` | `noopiter gminsteps=10` | `noopiter gminsteps=0` | `itl1=20` |
|---|---|---|---|---|---|
| ff point 2 | 2 | none | none, 64.5 s | none, 64.1 s | gmin stepping, 0.7 s |
| tt points 2 and 0 | 16 | 8 by source stepping, 20.9 s | not run | not run | gmin stepping, 8.5 s |
| ss point 0 | 2 | gmin stepping, 0.5 s | source stepping, 0.6 s | not run | source stepping, 4.4 s |

The deck now cuts direct Newton at 20 iterations (`itl1=20`), and gmin stepping starts from its last iterate. With that setting every analysis of the whole capacitance deck converged at ff by gmin stepping (64 analyses, 35 s). At ss, bias point 0 still falls back to source stepping, which converges. The node capacitances agree with those of the `noopiter` runs within 4e-6 at ss and within 3e-4 at ff, over the 56 analyses that had converged there.

The reruns were made with ngspice on copies of `build/blocks/CORNER/noise/ring/ring_cap0` of the failed runs, on the schematic.
