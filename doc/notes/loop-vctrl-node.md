# Capacitance on vctrl read from the run it judged

The loop bench took the capacitance on vctrl from one pump pulse of its own loop run, as the pulse's ideal charge (pump current times the first phase error) over the change of vctrl across it, and gave that value to the model it compared with the same run. In the `make loop` runs of commit 78945e5 (schematic, worst pump seed, three corners at once) it read 1.544 pF at tt, 4.560 pF at ss and 0.909 pF at ff, against C2 of 0.90, 1.08 and 0.72 pF.

The reading assumed that a pulse delivers its ideal charge. A short pulse does not. At ss the start left a first error of -30 ps, and the pulse that the bench read (the second, because the first went to the dump node, see loop-first-pulse.md) was 23.2 ps longer on dn than on up and moved vctrl by 0.154 mV, where 23.2 µA for 23.2 ps on the node gives 0.49 mV. About a third of the ideal charge reached the node, so the reading came out at four times the node. At tt the pulse that the bench read was 1.20 ns longer on dn and moved vctrl by 17.9 mV, 61% of what its ideal charge gives on the node read below, and the reading came out 68% high.

The node is now read from a block deck, `benches/decks/vctrl_node.sp`, before the loop run. It holds the pump at the trim code between pulses with hold low, the filter, the route load of the top and the ring with its bias and buffers running on the start's band, with vctrl and the filter's integrating node starting at the lock point. A charge of +4 fC and one of -4 fC, each 40 µA for 100 ps, are put on vctrl 2 ns apart. For each the bench takes the change of vctrl, averaged over whole ring periods, across a window of four ring periods that holds the step, less the change across the same window just before it, and the charge kept on the node is the step's charge less what left through R, which the voltages of vctrl and the integrating node give. The two signs agree within 0.1%. The deck read 0.919 pF at tt, 1.101 pF at ss and 0.742 pF at ff (runs of commit a2d1aa5 on the logic of commit cdad4b0), so the pump's output and the ring's tuning gates add 19 to 22 fF to C2 and its wire loads. The model takes this value for C2, and `tests/test_vctrl_node.py` checks the reading on an integrated two-capacitor network with a ring current and a steady background current.

The first form of the deck drove the steps from PWL sources and stopped at tstop. At tt it stopped with "Timestep too small" and a step of 2.5e-24 s at tstop (6.5, 7.0 and 7.2 ns), and at a pulse source's breakpoint when the run was ended by a pulse instead. The steps are now a behavioural current source with half-cosine edges, which sets no breakpoint, and the run ends on `stop when time > tend` short of tstop.
