# Band switches shared charge with the filtered vbn

The band bits switched the gates of the tail mirrors between vbn and vss through pass gates, and ring_reset pulled every tail gate to vss. Once vbn sits behind an RC low-pass, each band change and each reset takes the gate charge of the switched mirrors from the filter's capacitor, and the capacitor gets it back only through the filter's resistor, in about a microsecond. A transient at tt of the bias, the ring and its four buffers, with 10 kohm and 100 pF placed between the bias's output diode and vbn in the run's netlist, stepped the ring from band 15 to band 16 at 5 ns and back at 10 ns, each with the 0.15 ns ring_reset pulse of the stepped ring runs. Against the same run without the steps, vbn fell by 0.050 mV at the first switch and by 0.119 mV (0.033% of 0.366 V) after the second, and stayed there. Each switch costs the same charge, so a band search of many probes on a filter capacitor of tens of picofarads walks vbn down by a share of a percent.

Every tail mirror's gate now sits on vbn for good, and an nmos_lvt switch with the mirror's fins at its source turns the branch on. The base switches take the inverted reset, and each bit's switches a NOR of its inverted bit and the buffered reset, so ring_reset still removes every tail current. With the switches in the source, a band change moves no gate charge between vbn and vss. The same pair of runs on the new ring gave a largest difference of 0.026 mV (0.007%) just after the first switch, which had fallen under 0.003 mV within 1 ns, and 0.00004 mV at the end of the run. The runs are schematic runs of a deck made from `benches/decks/vco_tune.sp`, and they are not a bench of the project.
