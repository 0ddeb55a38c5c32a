# Loop released with the ring's start slipped a cycle at ss

To save the 54 ns alignment run, the loop deck was first changed to hold the ring and the counter in reset and to let them go together with the PFD just after a reference edge, as the logic now releases them, so that the first divider edge would come one count later near the next reference edge. The run at ss (`make loop CORNER=ss` with a 230 ns stop) failed with a reference edge that had no divider edge within half a period. The counter's first div edge came 0.66 ns after the release instead of a whole count later, so the PFD saw the divider first and drove a 3.3 ns pulse, vctrl rose from 0.326 V to 0.396 V, and the loop slipped a cycle.

The deck now keeps the ring running from 1 ns, stops the transient at 54 ns, moves the reference and the PFD's release to the divider's edges from the control block (`alter` of both pulse sources), and resumes, so the alignment needs no second run. The first counter edge after a ring reset matters to the logic's release too, and stands with the transistor loop under the logic (pending as logic_in_loop).
