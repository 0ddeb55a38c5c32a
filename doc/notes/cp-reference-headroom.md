# Charge pump: reference amplifier in triode at ss and -40 °C

The reference amplifier forced a quarter of vdd across Rset (70k) with a PMOS input pair at a common mode of 0.17 V. Its tail sits one input gate voltage above that and its drains sit at vbp, so the input devices had about Vsg(input) + Vsg(unit source) - 0.75·vdd across them. At ss, 0.665 V and -40 °C that was 48 mV, and the unit current at code 16 came out 13% below 0.25·vdd/Rset. At ss with rscale and cscale at 0.8 the amplifier lost its gain altogether: the set node stood at 0.106 V against 0.166 V and the unit current was 41% low, which is most of the 5.80 MHz and 48.2° that the model gave there (doc/notes/crossing-runs.md). At tt, ss and ff the current was also 5 to 8% low, because the units of the trim bits are stacks of four 2-fin devices under a closed switch at vctrl, while the unit source was a stack of two 1-fin devices at 0.75·vdd.

The code 16 current at mid window (0.325 V) is given in the table below, as the mean of UP and DN over 16 against 0.25·vdd/(70k·rscale). Every figure is from the schematic, from `blockdecks.pump_currents` on codes 16 and 17 at each corner, with the crossings rendered from the corner's header with vdd, temperature or rscale and cscale changed.

| Corner | Target | Before (commit 3b6b213) | First attempt | Second attempt |
|---|---|---|---|---|
| tt | 2.500 µA | 2.300 µA (-8.0%) | 2.421 µA (-3.2%) | 2.508 µA (+0.3%) |
| ss | 1.979 µA | 1.884 µA (-4.8%) | 1.909 µA (-3.5%) | 1.956 µA (-1.2%) |
| ff | 3.281 µA | 3.007 µA (-8.4%) | 3.160 µA (-3.7%) | 3.308 µA (+0.8%) |
| ss, -40 °C | 1.979 µA | 1.726 µA (-12.8%) | 1.900 µA (-4.0%) | 1.970 µA (-0.5%) |
| ff, 0.665 V, 125 °C | 2.969 µA | 3.094 µA (+4.2%) | 2.866 µA (-3.5%) | 2.948 µA (-0.7%) |
| ss, R and C at 0.8 | 2.969 µA | 1.742 µA (-41.3%) | 2.800 µA (-5.7%) | 2.879 µA (-3.0%) |
| ff, R and C at 1.2 | 2.188 µA | 2.093 µA (-4.3%) | 2.115 µA (-3.3%) | 2.219 µA (+1.4%) |

The first attempt forced half of vdd across 140k, which sets the same current, with the divider at 200k over 200k and the amplifier's tail resistor cut from 100k to 60k to keep about 2.5 µA at tt. The input pair's common mode rises to 0.33 to 0.37 V, and its tail to 0.47 to 0.59 V, so the input devices have 140 to 260 mV across them at every corner and crossing. The set node then sat within 1.7 mV of its target at every point but ss with the passives at 0.8 (7.5 mV). The units still delivered 3 to 4% less than the unit source.

The second attempt draws the unit source like a trim unit, four 2-fin devices in series under a closed 1-fin switch. At half of vdd its drain sits near the mid-window vctrl, so the units copy it at the same drain voltage as well. The code 16 current is then within 1.4% of the target at every corner and crossing but ss with the passives at 0.8, where the 7.5 mV offset of the amplifier leaves it 3.0% low.

With the second attempt the full pump deck (`python3 benches/blockdecks.py pump --corner C`) solved every code at tt, ss and ff under KLU. Its worst nominal mismatch over codes 4 to 31 was 0.06% at tt, 2.51% at ss and -0.01% at ff, and its compliance window at code 16 was 0.095 to 0.532 V at tt, 0.104 to 0.474 V at ss and 0.089 to 0.591 V at ff, close to the 0.092 to 0.545, 0.103 to 0.476 and 0.085 to 0.596 V of the pump before.

## Blocks bench figure

The blocks bench now prints the unit current as `pump_unit_ua`, the mean of UP and DN at code 16 and 0.325 V over 16, read from the pump deck that it already runs. It also prints `pump_unit_target_ua`, the divider's share of vdd over Rset as simulated at the corner (`model_fit.pump_unit_target`), and `pump_unit_error_pct` between them. The figures of `make blocks` at tt, ss and ff on commit 1552a1e, and of the same pump run (`blockdecks.pump`) at the crossings with the corner's header changed, are listed in the table below (schematic).

| Corner | pump_unit_ua | pump_unit_target_ua | pump_unit_error_pct | Worst nominal mismatch | Compliance at code 16 |
|---|---|---|---|---|---|
| tt | 2.5079 | 2.5000 | +0.32 | 0.06% | 0.095 to 0.532 V |
| ss | 1.9560 | 1.9792 | -1.17 | 2.51% | 0.104 to 0.474 V |
| ff | 3.3083 | 3.2812 | +0.82 | -0.01% | 0.089 to 0.591 V |
| ss, -40 °C | 1.9698 | 1.9792 | -0.47 | 0.25% | 0.087 to 0.486 V |
| ff, 0.665 V, 125 °C | 2.9477 | 2.9688 | -0.71 | 1.98% | 0.104 to 0.479 V |
| ss, R and C at 0.8 | 2.8794 | 2.9688 | -3.01 | 7.75% | 0.123 to 0.427 V |
| ff, R and C at 1.2 | 2.2188 | 2.1875 | +1.43 | -0.05% | 0.074 to 0.610 V |

At ss, 0.665 V and -40 °C the pump deck solved every code, where the pump of the crossing runs in doc/notes/crossing-runs.md stopped at codes 28 and 29.

At ss with the passives at 0.8 the worst nominal mismatch is 7.75%, at 0.45 V, against 2.79% for the pump of commit 3b6b213 in the same run. That pump delivered 41% less current there, so its sources kept more headroom at the top of the window. At 0.45 V and vdd 0.665 V the source's four stacked devices, its gate and its switch have 0.215 V, and at the full unit current the source leaves saturation. The window ends are outside the lock points of every run above (0.29 to 0.41 V), and at 0.20 V the mismatch there is 2.19%. This was not changed.

## Planted pump fault

`tests/faults/cp_rset_half.patch` did not apply to commit 3b6b213, whose junction areas changed its context lines, and its context is now that of the new reference. It still halves Rset, now from 140k to 70k. On a copy of commit 1552a1e with the patch applied, the code 16 current rose by 1.98 times at tt, 1.96 at ss and 1.98 at ff (schematic, `blockdecks.pump_currents`), and the trim bench gave bandwidth_max_mhz 23.67 at tt, 21.34 at ss and 20.89 at ff (model from schematic runs), so trim_bandwidth_high fails at every corner. The clean runs of the same commit gave 10.24, 9.49 and 9.71 MHz.
