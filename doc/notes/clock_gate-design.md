# Clock gate

## Design

The clock gate passes the output clock `clk` to `out` while `gate_en` is asserted and holds `out` low otherwise. `gate_en` arrives on port `en` from logic clocked by the 250 MHz reference or by the divider, so it is asynchronous to `clk`. Two flip-flops on the rising edge of `clk` synchronise it. A latch that is open while `clk` is low takes the second flop's output, and a NAND of `clk` and the latch followed by an inverter drives `out` into its 10 fF load. The latch can only change while `clk` is low, when `clk` alone holds the NAND output high, so every pulse at `out` starts and ends on an edge of `clk` and keeps its full width.

Three inverters derive the clock phases. The latch is switched by `clk` and its first inverse `clk_n`, so its pmos pass device turns off as `clk` rises and the whole latch is shut one inverter later. The flops are clocked by the later pair `clk_d` and `clk_dn`, two and three inverters after `clk`, so the second flop's output can only move well after the latch has shut. The margin between the two is listed under timing below.

The flops are static transmission-gate master-slave flops with clocked keepers rather than TSPC flops. The first flop samples an asynchronous input, and its cross-coupled keeper regenerates out of a metastable state, while a TSPC flop holds its state on a dynamic node with little gain. The clock stops for microseconds during ring reset and loss of reference, and a static flop keeps `gate_en` through such a stop, where a dynamic node would leak away at 125 C. Speed is not the limit, since clock-to-output is 21 to 25 ps at ss against a 222 ps period at 4.5 GHz. The cost is 16 transistors per flop instead of about 11.

All devices are `lvt` at 20 nm. The logic is of minimum size except the clock phase inverters, the NAND (4-fin series nmos pair, 2-fin pmos) and the 6/6-fin driver. The driver pmos was chosen from 6, 7 and 8 fins as the size that gives equal delay from `clk` to the rising and falling edge of `out`, which keeps the duty of `clk`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 0.7 V |
| vss | supply | ground |
| clk | input | output clock from the differential-to-single-ended buffer, 3.0 to 4.5 GHz |
| en | input | `gate_en`, active high, asynchronous |
| out | output | gated clock into 10 fF |

The subcircuit `clock_gate_flop` (vdd vss d q ck ckb) is used only inside the cell. The cell holds 52 transistors, 32 in the two flops, 6 in the clock phases, 8 in the latch, 4 in the NAND and 2 in the driver.

## Results

`benches/decks/gate.sp` drives `clk` from a 20 ps PULSE source through 100 ohm and a two-inverter buffer, and `en` from a PULSE source through 100 ohm and a minimum inverter. The enable edge was swept over one clock period in both directions. The deck reports the shortest high or low pulse between 50% crossings of `out` from one period before the enable edge to eight periods after it, the duty and supply current over four enabled cycles, and the largest voltage on `out` while the gate is shut. The limit is 100 ps at every corner.

| Corner | Clock | Runs | Shortest pulse, en rising | Shortest pulse, en falling | Duty | Supply current | Power | Peak while shut |
|---|---|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 4.0 GHz | 2 x 20 | 124.7 ps | 124.7 ps | 50.1% | 37.8 uA | 26 uW | 0.6 mV |
| ss, 0.665 V, 125 C | 4.5 GHz | 2 x 20 | 109.6 ps | 109.5 ps | 49.4% | 39.4 uA | 26 uW | 6.8 mV |
| ff, 0.735 V, -40 C | 4.5 GHz | 2 x 20 | 110.0 ps | 110.0 ps | 50.5% | 46.1 uA | 34 uW | 0.8 mV |
| tt | 4.5 GHz | 2 x 12 | 110.8 ps | 110.8 ps | 50.2% | 42.5 uA | 30 uW | 1.2 mV |
| tt | 3.0 GHz | 2 x 12 | 166.3 ps | 166.3 ps | 50.1% | 28.3 uA | 20 uW | 0.6 mV |
| ss models, 0.665 V, -40 C | 4.5 GHz | 2 x 12 | 110.9 ps | 110.9 ps | 50.1% | 39.2 uA | 26 uW | 2.5 mV |
| ff models, 0.665 V, 125 C | 4.5 GHz | 2 x 12 | 110.7 ps | 110.7 ps | 50.2% | 42.0 uA | 28 uW | 1.0 mV |
| ss, cwire doubled | 4.5 GHz | 2 x 12 | 110.2 ps | 110.1 ps | 49.7% | 41.6 uA | 28 uW | 7.2 mV |

Every run met the limit, and the shortest pulse is the half period of `clk` less its duty error in each case. Power is far below the 1.5 mW budget, since about 20 uW of it is the 10 fF load itself.

Five mismatch seeds (`delvtrand` drawn with sigma_vt_fin/sqrt(nfin) per device) were run at six enable phases in both directions. The shortest pulse was 109.2 ps at ss and 4.5 GHz and 123.9 ps at tt and 4.0 GHz, with duty from 49.2% to 50.4%.

## Timing

| Corner at 4.5 GHz | clk to latch shut | clk to second flop output | Margin | clk to out, rise / fall | out 20-80%, rise / fall |
|---|---|---|---|---|---|
| tt | 5.7 ps | 28.5 ps | 22.8 ps | 25.3 / 24.7 ps | 26.3 / 21.1 ps |
| ss | 7.5 ps | 37.9 ps | 30.4 ps | 36.3 / 33.7 ps | 40.0 / 29.6 ps |
| ff | 4.6 ps | 22.1 ps | 17.5 ps | 18.2 / 18.4 ps | 18.0 / 15.4 ps |

The latch opens at the falling edge of `clk` and settles within a few picoseconds, so its setup margin is close to half a period.

## Metastability

At ss and 4.5 GHz the enable phase was narrowed by bisection onto the sampling instant of the first flop, for both directions. Its clock-to-output delay grew from 21 to 86 ps (en rising) and from 25 to 90 ps (en falling) at the closest phases reached, about 5e-5 ps from the boundary, and the shortest output pulse stayed at 109.6 ps and 109.5 ps. The growth of the delay gives a regeneration time constant of about 5.5 ps. The second flop samples one full period later, so about 130 ps of resolution time remains even at the deepest point simulated.

## Simulation cost

One run simulates 4.5 to 4.8 ns at 4.0 and 4.5 GHz with a 0.5 ps maximum step and takes 1.6 to 2.0 s on one core. Halving the step changed the shortest pulse by less than 0.01 ps. A sweep of 20 phases in both directions takes about 40 s on two workers, and the nominal circuit with five mismatch seeds at 20 phases fits in about 4 minutes.

## Not covered

No layout exists, so every figure is from the schematic with estimated wire loads. The ss and ff corners were run at 4.5 GHz only. The gate bench runs a planted fault that swaps the latch's clock phases (doc/notes/clock_gate-bench.md). A copy with the latch bypassed (the NAND fed straight from the second flop) was run once at tt and reported 89 ps with en rising and 35 ps with en falling.
