# Stepped ring runs against separate runs

The band table, the band search and the tuning curve come from stepped runs of `vco_sweep.sp`: one run walks a list of band codes and control voltages, vctrl steps through its 1 kohm source, every band change starts with a 0.15 ns ring_reset pulse, and the frequency is read over 0.5 ns (0.65 ns below band 8) after 0.25 ns of settling at a vctrl step or 0.7 ns at a band step, at a 4 ps maximum step. Each window must hold a whole period in one of the eight phase crossings, sit at its vctrl within 3 mV and show a stage-1 lag within 0.05 cycle of 0.125, or the run fails. The table below compares the stepped band table at tt with separate 8 ns `vco_tune.sp` runs at a 2 ps step, both on the final ring and bias.

| band | vctrl (V) | stepped (GHz) | separate (GHz) | difference |
|------|-----------|---------------|----------------|------------|
| 0    | 0.15      | 2.6045        | 2.6054         | -0.03%     |
| 0    | 0.45      | 2.3118        | 2.3116         | +0.01%     |
| 5    | 0.20      | 3.2886        | 3.2895         | -0.03%     |
| 13   | 0.35      | 4.0883        | 4.0902         | -0.05%     |
| 13   | 0.42      | 3.8209        | 3.8222         | -0.03%     |
| 22   | 0.28      | 5.3462        | 5.3516         | -0.10%     |
| 31   | 0.20      | 6.5618        | 6.5704         | -0.13%     |
| 31   | 0.55      | 4.9476        | 4.9490         | -0.03%     |

Every point agrees within 0.2%. The largest differences sit at the highest frequencies, where a 4 ps step gives about 40 points a cycle.

At ff both table runs stopped at 4 ps with a time step too small and were repeated at 2 ps, see vco-sweep-time-step-ff.md. There band 0 at 0.15 V read 2.7465 GHz in both the stepped and the separate run, band 31 at 0.20 V 6.2901 against 6.2848 GHz (+0.08%) and band 31 at 0.55 V 5.0900 against 5.0890 GHz (+0.02%).

The CPU time of the ring part of the blocks bench (ring_table, then unwanted_ratios with its three mode runs), and of search_band with one tuning_curve for the loop bench, measured as the children's user and system time on this machine:

| corner | ring_table | mode runs | search_band | tuning_curve |
|--------|------------|-----------|-------------|--------------|
| tt     | 262 s      | 29 s      | 52 s        | 9 s          |
| ss     | 221 s      | 32 s      | 48 s        | 11 s         |
| ff     | 438 s      | 60 s      | 92 s        | 17 s         |

At ff the repeat at 2 ps takes the ring part of the blocks bench to 8.3 minutes, above the 6 minutes the CI budget allows a corner, and the band search with its curve to 1.8 minutes, above 1.5.
