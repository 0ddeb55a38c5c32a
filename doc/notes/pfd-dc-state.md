# PFD: no DC operating point

A deck holding only the PFD, with ref, div and rst low, failed its operating point at tt. The evaluated node of each TSPC flop (`ref_y`, `div_y`) is driven by nothing while its clock is low, and the reset path closes an odd number of inversions around the two flops, so the solver had no defined state to find. A weak rvt inverter from each flop output back to its evaluated node now keeps that node, and the deck converges at tt, ss and ff.
