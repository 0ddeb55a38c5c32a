# Stepped ring runs against separate runs

The band table, the band search and the tuning curve come from stepped runs of `vco_sweep.sp`: one run walks a list of band codes and control voltages, vctrl steps through its 1 kohm source, every band change starts with a 0.15 ns ring_reset pulse, and the frequency is read over 0.5 ns (0.65 ns below band 8) after 0.25 ns of settling at a vctrl step or 0.7 ns at a band step, at a 4 ps maximum step. Each window must hold a whole period in one of the eight phase crossings, sit at its vctrl within 3 mV and show a stage-1 lag within 0.05 cycle of 0.125, or the run fails. The table below compares the stepped band table at tt with separate 8 ns `vco_tune.sp` runs at a 2 ps step, both on the final ring and bias.

| band | vctrl (V) | stepped (GHz) | separate (GHz) | difference |
|------|-----------|---------------|----------------|------------|
| 0    | 0.15      | 2.5297        | 2.5302         | -0.02%     |
| 0    | 0.45      | 2.2112        | 2.2109         | +0.01%     |
| 5    | 0.20      | 3.2592        | 3.2602         | -0.03%     |
| 13   | 0.35      | 3.9822        | 3.9840         | -0.05%     |
| 13   | 0.42      | 3.6760        | 3.6771         | -0.03%     |
| 22   | 0.28      | 5.2552        | 5.2597         | -0.09%     |
| 31   | 0.20      | 6.4795        | 6.4878         | -0.13%     |
| 31   | 0.55      | 4.7585        | 4.7592         | -0.01%     |

Every point agrees within 0.2%. The largest differences sit at the highest frequencies, where a 4 ps step gives about 40 points a cycle.
