# First pump pulse after the release lost to the dump node

The loop bench now reads the first two comparisons of the PFD after the release, their net widths (the dn pulse less the up pulse, since dn drives the pump's sourcing side) and the change of vctrl across each, averaged over one ring period before the first edge and after the reset.

On the logic of commit 78945e5 `hold` fell one reference edge after `pfd_rst`, and the first comparison, which the aligned start makes a leading divider, went to the pump's dump node. The comparisons of the `make loop` runs of that commit (schematic, worst pump seed) are listed in the table below.

| Corner | First: net width, change of vctrl | Second: net width, change of vctrl |
|---|---|---|
| tt | 1094.6 ps, +0.149 mV | 1203.6 ps, +17.914 mV |
| ss | 22.7 ps, -0.016 mV | 23.2 ps, +0.154 mV |
| ff | 374.7 ps, +0.050 mV | 404.6 ps, +20.558 mV |

The logic of commit cdad4b0 lowers `hold` on the reference edge that releases the ring and the counter, half a period before `pfd_rst` falls (merged at commit 1c85fd6). With it, hold read -0.001 V at the first edge in every run, and the first comparison moved vctrl by +14.17 mV for 1075.0 ps at tt, +0.128 mV for 23.1 ps at ss (+0.150 mV for 23.2 ps in the next) and +19.03 mV for 374.4 ps at ff (runs of commit a2d1aa5 on that logic).

Short pulses carry much less than their ideal charge. At ss the 23 ps pulses moved vctrl by a quarter of what 23.2 µA for 23 ps gives on the 1.10 pF node (0.49 mV), and at tt the 1.1 ns pulse by 54% of it. From the start near the lock point (loop-run-length.md) the first comparison is a few picoseconds wide, and vctrl still settles onto C1 after the release by about 0.3 mV a ns, more than such a pulse moves it. A first check against the next pulse's change per picosecond failed at tt on commit 83ab579 (net -7.6 ps, +0.084 mV, against -3.3 ps and -0.134 mV), although hold was low. With the first error at about 100 ps (commit 36d6577) the first comparison left -0.933 mV for -85.5 ps at tt, against -1.529 mV for -78.6 ps in the next, and -0.563 mV for -64.2 ps at ss, against -0.582 mV for -59.8 ps, once the charge through R is added back.

The bench now adds back the charge that left vctrl through R between the two averages, and fails the run when hold is above half of vdd at any point of the first comparison, or when a first comparison wider than the PFD's reset pulse leaves charge against the pump's sign. A narrower pulse leaves a charge near that of the reset overlap and the switches, whose sign says nothing of the pump's, so its sign is printed and not judged.
