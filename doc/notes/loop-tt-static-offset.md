# Loop under the logic holds a static phase offset at tt and ff

On the doubled ring with source-switched tails, the filtered and compensated bias and junction areas, the transistor loop under the logic (`make loop`, schematic, mismatch seed 4) settled at ss within 5.87 ps, but at tt and ff its phase error came to rest outside the 20 ps of the lock row, and the bench failed it with "error never settles within 2e-11". In the last 80 ns of each run the PFD's DN pulse, which drives the pump's sourcing side, was wider than its UP pulse, so the loop was feeding a steady net charge into vctrl against something that sinks it. The runs are listed in the table below.

| Run | Pump | Filter | Phase error at the end | UP, DN pulse (ps) |
|---|---|---|---|---|
| tt, commit 1d948c0 | reference with headroom | 6.0k, 20p, 0.5p | -46 ps, still moving | not read |
| tt, commit de4ae2f | reference with headroom | 6.0k, 16p, 0.9p | -32 ps, flat | 47.1, 74.7 |
| ff, commit de4ae2f | reference with headroom | 6.0k, 16p, 0.9p | -48 ps, flat | 35.6, 77.0 |
| tt, pump of commit 3b6b213 on de4ae2f | reference of the earlier pump | 6.0k, 16p, 0.9p | -31 ps, flat | 47.1, 71.8 |
| tt, commit 3b6b213 (earlier ring and bias) | earlier pump | 6.0k, 16p, 0.9p | -10 ps, still moving | 49.4, 48.3 |

The pump's DC currents balance at the lock point (25.08 µA UP and DN at code 10 at tt, 18 pA with both off), and the earlier pump gives the same offset on the new ring, so the pump's reference is not the cause. The offset came with the doubled ring and its bias. Twice the tuning-gate capacitance hangs on vctrl, and the ring's kickback through it, or the charge that the source-switched tails return to vbn and the tuning branches, is the first suspect. The cause has not been found, so the lock and lock_typical rows stand on the pending list.

A vco_tune run at tt on band 16 with vctrl held at 0.3668 V through 1 kΩ, the lock point of the tt loop, drew 0.13 nA on average from the vctrl source between 3 and 8 ns, so the running ring takes no net charge from vctrl (schematic, head of main after commit 156b18f). The trim codes fell with the ring's higher gain at its new lock bands: code 10 at tt against 13 on the earlier ring, while ss, which settles, runs at a higher code. A charge that the pump's switches inject at each comparison, unequal between its UP and DN sides and fixed per pulse, gives an offset that grows as the pump current falls, so that is the next suspect. It has not been measured.
