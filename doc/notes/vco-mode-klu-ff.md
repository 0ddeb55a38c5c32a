# Mode run of band 31 stopped under KLU at ff

With the compensated bias and the doubled ring, the blocks bench at ff stopped in the mode run of band 31 (`vco_mode.sp` at 2 ps) with "Timestep too small; initial timepoint: trouble with node xbias.p1", right after the operating point with the ring held in the unwanted pattern. Bands 0 and 16 ran through, and so did band 31 at tt and ss. The same deck in the same folder at 1 ps stopped the same way, and under Sparse at 2 ps it ran through to 8 ns. The step size is not the cause, and KLU is known to stop where Sparse does not, as in the pump deck (doc/notes/mismatch-cp-klu-ff.md).

`ring.mode_run` now repeats a run that stopped with a time step too small at 2 ps once more under Sparse, which `vco_mode.sp` takes through its `sparse` parameter, and fails unless the repeat's log shows Sparse alone.
