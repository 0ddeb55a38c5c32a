# Gate bench: enable check at bring-up

The gate bench (`benches/gate_bench.py`) checks that `gate_en` at the gate's `en` port crosses half the supply once per planned toggle, in its direction and soon after the 50% point of its source edge, before it reads any pulse of `out`. This check stopped the first two bring-up runs at tt, both before commit ab4ee04.

## Cause

The first run allowed 40 ps from the source edge to `en` and stopped at the first toggle with "gate_en did not follow its source". The 100 ohm source resistor and the minimum logic inverter, loaded by the gate's flop and the 20-cwire route of `gate_en` from `spice/pll.sp`, put `en` 41.5 ps after its source edge.

The first comparison with a single toggle stopped with "gate_en crossed 2 times, the plan holds 1 toggles" for a toggle that falls. In that run `gate_en` starts high, so `en` rises with the supply ramp at about 0.1 ns, and the check counted that crossing with the planned one.

## Fix

The bound is now 80 ps, which still tells a missing or misplaced toggle (at least 6.25 ps apart in phase, and one HOLD of 1006 ps apart in time) from one that arrived. The check now starts one clock period before the first toggle, and it also requires `en` to stand at the opposite level there, so a toggle that never happened is still caught. tests/test_gate_bench.py covers a missing toggle, a late one and a wrong starting level.

## Second failure, doubled wire loads at ss

The run `make wires CORNER=ss CWIRE=0.3e-15 WIRE_BENCHES=gate` on commit decfe88 stopped at the first toggle with "gate_en did not follow its source". With every wire load doubled the minimum logic inverter drives about twice the route of `gate_en`, and `en` crossed half the supply 107 ps after a rising source edge and 85 ps after a falling one. The 80 ps bound had been set from the tt run alone.

The bound is now one clock period (250 ps). The delay of `en` shifts every toggle's phase by the same amount, so the sweep still covers the period, and toggles 1006 ps apart still cannot share a crossing. The tests hold a rising and a falling toggle that arrive more than one period late.

The same run on commit 7fc2a87 then stopped at toggle 28 with "out does not switch after gate_en rose". A rising toggle's window was four periods and one phase step, and `out` starts up to 3.4 periods after `en` at ss when `en` arrives just after a flop samples it. With the 107 ps of `en` on top of that, `out` had made fewer than two crossings when the next toggle came. The toggles are now five periods and one phase step apart, which adds a quarter to the run and keeps a period of margin with the doubled loads.
