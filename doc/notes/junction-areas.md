# Junction areas moved the ring, the PFD and the gain

No device carried `asej`, `adej`, `psej` or `pdej`, and the ASAP7 cards hold no junction geometry, so no node had junction capacitance. Every device now carries the per-fin values of datasheet section 2.1, on commit 3b6b213, with nothing else changed. The blocks bench ran on that commit at tt, ss and ff (`make blocks`, schematic), against the sign-off run of commit 039fddb, which is the same circuit without junctions.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Lowest band, bottom (GHz) | 2.312 | 2.135 | 2.452 | 2.215 | 2.042 | 1.925 |
| Highest band, top (GHz) | 6.562 | 6.062 | 6.067 | 5.504 | 6.290 | 5.946 |
| Band overlap (%) | 46.4 | 62.5 | 43.5 | 54.3 | 54.5 | 60.6 |
| Band at N = 16 | 12 | 16 | 12 | 17 | 15 | 17 |
| Kvco at the N = 16 lock point (GHz/V) | 3.568 | 4.239 | 2.197 | 3.304 | 2.372 | 2.399 |
| PFD reset pulse (ps) | 34.1 | 48.2 | 45.6 | 66.3 | 26.7 | 36.3 |
| Divider's highest input (GHz) | 16.0, capped | 16.0, capped | 16.0, capped | 16.0, capped | 16.0, capped | 16.0, capped |

The ring ran 6 to 9% slower, mostly from the drain sidewalls of its 96-fin pairs on each output, so the search moved four or five bands up and the local gain at the lock point rose with it. The divider still divides at the bench's highest input, 16 GHz, at every corner. The PFD's reset pulse grew by 36 to 45%, to 66.3 ps at ss, above the 60 ps that the spur budget assumed. The spur of the loop under the logic is the figure that this pulse moves, and it is held to its own row.

The later ring, bias and pump (doubled ring, filtered and compensated bias, pump reference with headroom) were designed with the junctions in place, so their figures are in the sign-off run and not in this table.
