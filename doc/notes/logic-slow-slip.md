# Logic: a 0.05% slip is declared locked with the chain at its slow bound

The logic bench's case slip_0.05pct holds the ring 0.05% above 4.0 GHz once the force switches open, so the divider, which starts each release about 500 ps behind the reference, gains 2 ps a cycle and its phase error passes through zero. A cycle is clean while the error lies within the chain delay less the PFD's reset pulse on either side, which with the chain at 450 ps and the tt fit's 48 ps reset pulse is a window of 804 ps. The model counted 402 clean cycles in a row, so the 256-cycle rule declared lock, the output gate opened, and lock fell again when the error left the window. The count of failed searches did not clear, and the case still ended in fault with cause no lock after three searches, at 89.0 µs (`make logic`, model, commit 905fc46). With the chain at 200 ps the same slip stayed clean for 152 cycles and never showed lock, and at 0.1% and 0.5% with the chain at 450 ps the longest clean runs were 202 and 42 cycles.

The rule rejects a slip through zero only when 2·(chain − reset pulse) / slip is under 256 cycles, which at the slow bound holds from 0.079% up, and at the fast bound from 0.030% up. A count of 512 would reject 0.05% at 450 ps, but relock would then take about 2.3 µs against the 2 µs limit, and a chain held to about 300 ps at the slow corner would leave under 150 ps at the fast one, below the 200 ps that a 100 ps phase hit needs. No change was made. The case stays in the bench as a listed miss, which the bench counts apart from its failures and turns into a failure if it ever passes.
