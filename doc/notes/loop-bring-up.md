# Loop bring-up from behavioural blocks

The loop was first closed at tt on the behavioural stand-ins of benches/decks/stand_ins.sp with only the filter as a circuit, and then each block was swapped for its transistor subcircuit in turn. Each line below is one `make standin CORNER=tt STANDIN=...` run of the loop bench (0.35 us, 100 ps reference phase step, lock_error over the last 20 reference cycles against 20 ps). The last line is the whole transistor loop, `make loop CORNER=tt`.

| Step | Transistor blocks | Change | Locked | lock_error (ps) | Settling (ns) |
|---|---|---|---|---|---|
| 0 | filter | all other blocks behavioural (5 ps step) | yes | 1.8 | 55 |
| 1 | + pump | current-steering pump with replica buffer | yes | 6.2 | 163 |
| 2 | + PFD | TSPC PFD with reset delay | yes | 5.9 | 135 |
| 3 | + counter | loadable Johnson counter, load 8 | yes | 11.2 | 187 |
| 4 | + prescaler | TSPC divide-by-2 | yes | 6.8 | 99 |
| 5 | + buffers | four differential-to-single-ended buffers | yes | 7.6 | 95 |
| 6 | + bias and ring | beta multiplier and (4,2,+) ring, band search on the ring deck | yes | 6.9 | 91 |
| 7 | + clock gate | no behavioural block left, PFD held for about 50 ns | yes | 5.9 | 47 |

Steps 1 to 4 and 6 ran with the first form of the loop deck (5 ps step, PFD released 11 ns into the run). Steps 0 and 5 also corrected the preset for the start's charge on vctrl, step 5 at a 2 ps step, and step 7 ran the final deck (2 ps step, PFD held for about 50 ns). The behavioural ring had to be made to fall in frequency as vctrl rises, like the transistor ring, once the pump's inputs were crossed in the top. Step 5 ran with the behavioural stage's node capacitance raised from 1 fF to 10 fF (its currents scale with it, so its dynamics stay the same), because at 1 fF the real buffers' coupling capacitors on the behavioural nodes stalled the time step at 316 ns. The committed stand-in keeps 1 fF, the value of steps 0 to 4.
