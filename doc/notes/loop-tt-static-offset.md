# Loop under the logic holds a static phase offset at tt and ff

## Failure

On the doubled ring with source-switched tails, the filtered and compensated bias and junction areas, the transistor loop under the logic (`make loop`, schematic, the worst of ten pump mismatch seeds on cp and pfd) settled at ss within 5.87 ps, but at tt and ff its phase error came to rest outside the 20 ps of the lock row. The bench failed both with "error never settles within 2e-11". In the last 80 ns of each run the PFD's DN pulse, which drives the pump's sourcing side, was wider than its UP pulse. So the loop was feeding a steady net charge into vctrl against something that took it away. The runs are listed in the table below.

| Run | Pump | Filter | Phase error at the end | UP, DN pulse (ps) |
|---|---|---|---|---|
| tt, commit 1d948c0 | reference with headroom | 6.0k, 20p, 0.5p | -46 ps, still moving | not read |
| tt, commit de4ae2f | reference with headroom | 6.0k, 16p, 0.9p | -32 ps, flat | 47.1, 74.7 |
| ff, commit de4ae2f | reference with headroom | 6.0k, 16p, 0.9p | -48 ps, flat | 35.6, 77.0 |
| tt, pump of commit 3b6b213 on de4ae2f | reference of the earlier pump | 6.0k, 16p, 0.9p | -31 ps, flat | 47.1, 71.8 |
| tt, commit 3b6b213 (earlier ring and bias) | earlier pump | 6.0k, 16p, 0.9p | -10 ps, still moving | 49.4, 48.3 |

## Suspects ruled out

- The pump's DC currents balance at the lock point on the nominal circuit (25.08 µA UP and DN at code 10 at tt, 18 pA with both off).
- The running ring draws no net charge from vctrl. A vco_tune run at tt on band 16 held vctrl at 0.3668 V through 1 kΩ, which is the lock point of the tt loop. It drew 0.13 nA on average from the vctrl source between 3 and 8 ns (schematic, head of main after commit 156b18f).
- The PFD and the pump of the nominal circuit give no offset. A scratch deck of the PFD and the pump ran open loop at 250 MHz into vctrl held at 0.3669 V, with both inputs through the same bench inverters. Its net charge per cycle crossed zero at +0.8 ps of skew at tt on code 10.

## Cause

The loop bench runs the pump and the PFD with the worst of ten mismatch seeds at the corner's trim code. That is seed 4 at tt (UP and DN -4.96% apart at code 10) and at ff (-4.06% at code 13). While a side is idle its current flows into the dump node. A die's UP and DN difference, 1.2 µA at tt, therefore has to be taken by the dump buffer. Its tails were copies of a 1-fin unit, near 1.25 µA a half. The buffer could not take that current, and the dump node drifted away from vctrl. Each pulse then steers the current source's node between dump and vctrl, which sit at different levels, and that charge is the same every cycle. The loop answers it with a static phase error.

Measured with `make cp-offset CORNER=tt SEED=4 CODE=10 VCTRL=0.3669` (benches/cp_offset.py, PFD and pump alone, vctrl held, schematic). The 2-fin buffer's dump node moved -18.6 mV within the four integrated cycles, so the bench stops on it: it had not settled after 5 ns from the operating point. In a scratch run of the same circuit whose operating point put dump at 0.015 V, the net charge per cycle crossed zero only at -53 ps of skew.

## Fix

The dump buffer was drawn again (spice/cp.sp). Its tails are 12 unit fins, about 15 µA a half, so it takes the difference of a die with room to spare. Its input pairs have 24 fins and its mirror loads 12, which cut its random offset by about 3.5. With the same seed, code and vctrl, `make cp-offset` gave:

- dump settled within 0.5 mV over the window, at most 2.12 mV below vctrl over the seven skews;
- net charge per cycle crossing zero at -5.07 ps.

The buffer draws about 30 µA more from the supply.

With the new buffer the tt loop still ended at -26 ps and ff at -45 ps, both still moving (`make loop`, worst pump seed 4, branch of the fix on commit 2999b99). So the buffer was one cause, not the whole.

## Second cause: the bias start in the loop deck

The loop deck drove the bias's enable from the logic. Under reset the logic holds bias_en low for about 1 ns. For that time the bias's discharge switch pulled the unfiltered node down. The vbn filter (10 kΩ, 130 pF, 1.3 µs) lost part of its charge, and then rose back through the whole run. A bias cell alone with its enable at 1.05 ns under uic dipped 0.44 mV by 5 ns and rose 0.025 mV per 100 ns after (scratch deck, tt). With the ring's 28.5 GHz/V to vbn, that is a frequency ramp, and a type-2 loop tracks a ramp with a steady phase error.

On the chip the sequencer waits 3072 reference cycles (12.29 µs) with the bias enabled before the first release, so the filter has settled. The bench cuts that wait to a few cycles. Three runs of the tt loop deck, copied from the run above and changed by hand, show the effect:

| Run | Bias | Pump and PFD | Phase error at the end | vctrl at the end |
|---|---|---|---|---|
| E1 | enabled from t = 0 | mismatch seed 4 | -9.5 ps, flat | 0.3749 V |
| E2 | from the logic | no mismatch | -26.0 ps, moving | 0.3665 V |
| E3 | enabled from t = 0 | no mismatch | -12.2 ps, moving | 0.3749 V |

The mismatch seed moves the end by a few picoseconds. The bias start moves it by 15 ps and the lock voltage by 8 mV, and with the bias enabled from the start the loop locks where the model's tuning curve puts it (0.3749 V).

The loop deck now enables the bias from t = 0 and starts vbn at its operating point, in place of the 12.29 µs wait that it skips. The logic's own bias_en drives a bench inverter alone. The bench fails the run if that output does not rise before the release or falls afterwards (benches/pll_bench.py, logic_events, with cases in tests/test_loop_figures.py).

## Result

`make loop` at tt, ss and ff was run on the tree of commit 80faa77 (schematic, worst pump seed 4 at every corner). Each run ended on the bench's new bias_en check, which took the bench inverter's crossing in the first 34 ps for a fall; commit dd5b40d counts only the last rise before the release. The phase error read from each run's loop.dat (ref to div at half vdd) at the last reference edges is listed in the table below.

| Corner | Phase error at the end | vctrl at the end | Bench CPU (min) |
|---|---|---|---|
| tt | -9.5 ps, flat | 0.3749 V | 26.5 |
| ss | -6.0 ps, flat | 0.3326 V | 18.0 |
| ff | -2.1 ps, settling | 0.3767 V | 29.5 |

All three are inside the lock row's 20 ps. The figures that the bench prints on commit dd5b40d are those of the sign-off run in datasheet section 6.1.
