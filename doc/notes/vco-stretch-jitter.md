# Ring noise held the jitter over the 4 ps stretch

In the sign-off run of commit 039fddb the jitter estimate reached 4.74 ps at ss, 4.69 ps of it from the ring, against the 4 ps of the stretch row. The ring's core drew 0.81 mW at tt and 0.59 mW at ss at its lock point (doc/notes/ring-noise-corners.md), so at its figure of merit its own noise was the whole excess.

Every fin count of `vco_stage.sp` is now doubled, which doubles the current and the node capacitance together, so the frequency holds and the phase noise falls at a fixed figure of merit. The node capacitors went from 520 to 1040 fins with the rest. The blocks bench on the merged branch, with the compensated bias and its vbn filter, gave the figures in the table below (`BENCH_WORKERS=1 make blocks CORNER=tt`, `CORNER=ss` and `CORNER=ff`, ring from schematic runs, jitter from the model).

| corner | band, vctrl | core power | L at 1 MHz   | FOM          | jitter  | from the ring |
|--------|-------------|------------|--------------|--------------|---------|---------------|
| tt     | 16, 0.375 V | 1.673 mW   | -82.6 dBc/Hz | -152.4 dBc/Hz | 2.74 ps | 2.52 ps       |
| ss     | 17, 0.332 V | 1.252 mW   | -82.4 dBc/Hz | -153.5 dBc/Hz | 2.99 ps | 2.82 ps       |
| ff     | 13, 0.377 V | 2.234 mW   | -85.0 dBc/Hz | -153.5 dBc/Hz | 2.04 ps | 1.86 ps       |

The phase noise at 1 MHz fell by 3.8 dB at tt, 4.3 dB at ss and 6.0 dB at ff, more than the 3 dB of the doubled power, because the lock points moved with the junction capacitance and the new bias. At ff the core also draws more than twice its earlier power.
