# Loop deck's window stop missed at ff

The loop deck stopped one lock window after the logic's lock with `stop when time = t`, set from the control block after the stop on lock. In the ff run of commit 269a4f6 (band 15, trim code 19, seed 9, 3 ps step) the logic declared lock at 305.3 ns and the deck printed its window stop at 397.3 ns, but the stop never fired, and the run was still going at 431 ns when it was ended. The same stop fired at tt and ss, and the cause inside ngspice was not found.

The deck now holds a bench source (Vwin) whose pulse lies beyond the transient's end. After the stop on lock, the control block moves the pulse's 20 ps edge to the end of the window with `alter` and stops on the node (`stop when v(win) > level`). In a small RC deck and in the loop runs of commit bbc063e at tt, ss and ff the stop fired within one time step after the window's end.
