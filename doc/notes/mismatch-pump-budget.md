# Pump: UP and DN apart by up to 36% with threshold mismatch

With `delvtrand` drawn from sigma_vt_fin/sqrt(nfin) on every device of cp and pfd, `python3 benches/mismatch.py blocks --corner CORNER` (the same function the blocks bench calls) gave a worst pump mismatch over seeds 1 to 10 far past the 5% that the pump's UP and DN currents are allowed over the usable window. Every corner's worst came from seed 9 at code 4. The figures of that run are listed in the table below.

| Corner | pump_mismatch_seeds_pct | Seed, code, vctrl | pfd_skew_seeds_ps | Seed | CPU |
|---|---|---|---|---|---|
| tt | -32.35 | 9, 4, 0.45 V | 2.194 | 6 | 92.5 s |
| ss | -26.82 | 9, 4, 0.325 V | 3.122 | 6 | 89.4 s |
| ff | -35.92 | 9, 4, 0.45 V | 1.687 | 6 | 102.7 s |

Without offsets the same blocks bench run at tt gave a pump mismatch of 0.04% and a PFD whose UP pulse is 0.26 ps wider than DN. Nine of the ten seeds exceed 5% at tt. At the codes the loop bench runs (13 at tt, 17 at ss, 21 at ff) `worst_seed` gives 18.6% (seed 6), -13.0% (seed 9) and -22.2% (seed 9) at 0.325 V.

The cause is the size of the devices that set the two currents. The matching amplifier makes the replica's source and sink carry equal currents, but the replica, the unit reference and the low bits are drawn with one fin a device, so each of them takes 10 mV of threshold spread. The binary sources and sinks copy vbp and vbn from devices they do not match, and near 2.5 µA a fin, 10 mV of threshold moves a current by roughly 15 to 20%. This split was not isolated device by device in a run. At code 31 the error left is mostly that of the replica and the reference, about 11% rms over the ten seeds. At codes 4 to 7 the one- and two-fin bits add theirs. Note that a positive `delvtrand` lowers the threshold magnitude of both nmos and pmos devices in this model build (at tt, `delvtrand=0.05` lowered the reported `vth` of a one-fin nmos_lvt and pmos_lvt by 50 mV), which is harmless for a draw of zero mean.

This is a design finding and is not fixed here. Meeting 5% needs the replica and the unit devices drawn with many more fins, or a pump whose matching loop compares the output currents themselves.

## How the figure is measured

Each seed's offsets are drawn from numpy's `default_rng` keyed on the seed and on the subcircuit and device names, so a device keeps its offset whatever else the netlist holds. The pump deck runs codes 4 to 7 at 0.20, 0.325 and 0.45 V, and the PFD deck runs at its nominal 2 ps step. A sweep of all codes in use (4 to 31) at the same seeds cost about 250 s of CPU a corner. In it the worst over the seeds fell at codes 4 to 7 at every corner (-32.35% at tt, -26.82% at ss and -35.92% at ff, all seed 9 at code 4), so the bench runs only those codes. A seed's own worst lay at a higher code for three or four of the ten seeds, so the reduced sweep can miss a worst on another set of seeds. The blocks bench at tt took 7.04 CPU minutes with the mismatch runs, 98 s of which were theirs.
