# Stepped ring runs read low after each vctrl step

The first stepped runs (`vco_sweep.sp`) read band 16 at tt 0.35 to 0.50% below separate `vco_tune.sp` runs at the same points, except at the first point of a run. Cycle by cycle the frequency undershot after a step and recovered with a time constant of about 0.35 ns. Each step kicks the tail node, and the tails' gate-drain capacitance carried the kick onto vbn, which recovered only through the beta multiplier's positive-feedback loop, and onto the tail gates behind two-fin pass gates. A run with vbn held by a large capacitor settled within one cycle, which located the fault. The bias now drives vbn from a diode outside its loop, and the pass gates in vco.sp have eight fins. Stepped runs with 0.25 ns of settling then agree with separate runs within 0.08%, see ring-stepped-runs.md.
