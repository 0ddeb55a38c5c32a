# gayring

gayring is a 4.0 GHz clock-synthesis PLL for the transmit and clock-recovery
clocks of a high-speed serial transceiver. It is an integer-N, type-II
charge-pump loop at transistor level on the ASAP7 predictive PDK, for its
0.7 V FinFETs at 0.7 V ±5% from -40 to 125 °C. A 250 MHz reference is
multiplied by 12, 14, 16 or 18 to 3.0, 3.5, 4.0 or 4.5 GHz. The oscillator is
a four-stage differential multiple-pass ring in the (4, 2, +) configuration,
with coarse bands from a switched tail current and fine tuning from the
control voltage on its PMOS load branches. A SystemVerilog controller starts
the loop, picks the band by frequency count, trims the pump current from the
counted gain, and supervises lock and the reference.

## Block diagram

```
             +-------+   up/dn   +------+  vctrl  +--------+
  ref ------>|  PFD  |---------->| pump |----+--->|  ring  |== ph0..ph3 (diff)
  250 MHz    +-------+           +------+    |    | (4,2,+)|
                 ^                  ^ trim   |    +--------+
                 | div              | force  |      ^   ^ band[4:0]
                 |                  | hold  ===     |   |
           +-----------+  +-----+     filter        vbn |
           |  counter  |<-| ÷2  |<-- d2s <-- ph0    +------+
           |  load 6-9 |  | TSPC|                   | bias |
           +-----------+  +-----+                   +------+
              |  div_mid
              v                       d2s <-- ph2
        +---------------------+        |
        | pll_ctrl (rtl/)     |        v
        | sequencer, search,  |  clock gate --> clk_out 4.0 GHz
        | trim, lock, lor,    |
        | registers           |
        +---------------------+
```

Each analog block is one hand-written ngspice subcircuit in `spice/`, and
`spice/pll.sp` joins them with the wire loads of its floorplan estimate. The
logic is in `rtl/`, and the real-number model that closes the loop around it
is in `model/`.

## Results

The rows of the specification are listed in the table below. A figure is
the worst over the corners it names, from the sign-off run of `.ci/run` on a
clean clone of commit 039fddb. The circuits have changed since (junction
areas, a filtered and compensated bias, a doubled ring), no sign-off run has
been made on them, and on them the loop under the logic misses the lock row
at tt and ff (signoff/pending, doc/notes/loop-tt-static-offset.md). "Schematic" means the transistor netlists of
`spice/` with estimated wire loads, and "mismatched" that the loop ran with
the worst of ten pump mismatch seeds on cp and pfd. "Model" means the real
logic around the real-number model, fitted at each corner from that
corner's block runs. The jitter is an estimate from the ring's impulse
sensitivity and the .noise runs of the blocks, shaped by the loop model,
with the reference taken as noiseless.

| Row | Limit | Figure | Corners | Source | Bench |
|---|---|---|---|---|---|
| range_low | at most 3.0 GHz | 2.45 GHz (tt 2.31, ss 2.45, ff 2.04) | tt, ss, ff | schematic | blocks |
| range_high | at least 4.5 GHz | 6.07 GHz (tt 6.56, ss 6.07, ff 6.29) | tt, ss, ff | schematic | blocks |
| band_overlap | at least 30% | 43.5% (tt 46.4, ss 43.5, ff 54.5) | tt, ss, ff | schematic | blocks |
| bandwidth_low | at least 6 MHz | 7.07 MHz (tt 7.07, ss 7.71, ff 7.31) | tt, ss, ff | model | blocks |
| bandwidth_high | at most 15 MHz | 10.88 MHz (tt 9.97, ss 10.36, ff 10.88) | tt, ss, ff | model | blocks |
| phase_margin | at least 50° | 52.2° (tt 58.4, ss 59.1, ff 52.2) | tt, ss, ff | model | blocks |
| jitter | at most 5 ps rms | 4.74 ps (tt 3.91, ss 4.74, ff 3.66) | tt, ss, ff | model from schematic noise | blocks |
| jitter_stretch | at most 4 ps rms (stretch) | 4.74 ps (tt 3.91, ss 4.74, ff 3.66), unmet, pending | tt, ss, ff | model from schematic noise | blocks |
| relock | at most 2 µs | 0.440 µs (tt 0.356, ss 0.368, ff 0.440) | tt, ss, ff | model | blocks |
| lock_typical | at most 20 ps | 13.45 ps | tt | schematic, mismatched | loop |
| lock | at most 20 ps | 13.45 ps (tt 13.45, ss 8.83, ff 5.87) | tt, ss, ff | schematic, mismatched | loop |
| spur | at most -35 dBc | -60.7 dBc (tt -79.5, ss -73.8, ff -60.7) | tt, ss, ff | schematic, mismatched, noiseless | loop |
| spur_stretch | at most -40 dBc (stretch) | -60.7 dBc (tt -79.5, ss -73.8, ff -60.7) | tt, ss, ff | schematic, mismatched, noiseless | loop |
| power | at most 12 mW | 1.111 mW | tt | schematic, mismatched | loop |
| model_agreement | at most 20% | 199.8% (tt 199.8, ss 23.3, ff 8.7), unmet, pending | tt, ss, ff | model against schematic | loop |
| gate_pulse | at least 100 ps | 120.5 ps (tt 123.9, ss 120.5, ff 123.7) | tt, ss, ff | schematic, nominal and 5 mismatch seeds | gate |
| logic_bench | 0 failures | 0 | none | model | logic |
| reset_test | 0 unknown outputs | 0 | none | RTL | logic |
| setup_slack | at least 0 ns | 0.258 ns | flow's slow and fast libraries | layout | flow |
| hold_slack | at least 0 ns | 0.021 ns | flow's slow and fast libraries | layout | flow |
| route_violations | 0 | 0 | flow's slow and fast libraries | layout | flow |

The project's own trim rows hold the loop at N = 16 after the pump trim
with the same limits: trim_bandwidth_low 7.23 MHz (ss), trim_bandwidth_high
10.46 MHz (ff) and trim_phase_margin 54.1° (ff), model from schematic runs.
All four planted faults in `tests/faults/` were caught. A row marked pending
stands in `signoff/pending` with its reason, and the datasheet's section 6.1
gives every row's margin and its move at twice the wire loads. The
margins at twice the wire loads are in doc/wire_loads.rst and the crossings
of the ranges in doc/crossings.rst, both included in the datasheet, whose
section 8 also holds the loop under the logic at twice the wire loads.

## Use

Two commands set up a fresh machine and run the work. The first runs the
main job, the closed transistor loop at the typical corner. The second
passes the tests of the measurement code, the model and the logic.

```
make loop CORNER=tt
make test
```

`make blocks CORNER=ss` runs the block benches, the model and the noise
budget at one corner, `make trim CORNER=ss` the trimmed loop at N = 16 from
the pump and a few ring bands, `make gate CORNER=ss` the clock gate's
enable sweep, and `make logic` the logic bench. `make flow` takes the logic
through the stock ORFS flow to a routed layout and prints its timing and
violations, and `make logic-layout` draws that layout. A bench runs two
ngspice jobs at once, and `BENCH_WORKERS=1` in the environment keeps it to
one, for several corners side by side. Outside CI, `make wires CORNER=ss`
runs the benches with every wire load doubled, `make crossings` runs the
blocks bench (or, with `CROSSING_BENCHES=gate`, the gate bench) at the
crossings of the ranges, `make jitter-check` compares a noisy ring
transient with the jitter estimate, `make bias-step CORNER=ss` follows vbn
through the bias wait and a band step, and `make cp-offset CORNER=tt SEED=4
CODE=10 VCTRL=0.3669` finds the static phase error of the PFD and the pump
alone on one mismatch seed. `.ci/run` installs what the project
uses, elaborates the top, lints the logic, runs the tests and then `signoff
run signoff/pll.toml` over every corner, two benches at a time. Its last run, on a clean clone of commit 039fddb, took 61 min of wall time
and 137.8 min of CPU time (user and system), under the 150 minutes allowed
(datasheet section 9.1), and the run on commit bf2274c, after a refactor of
the benches, 136.2 min with the same figures.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`,
Verilator 5, Icarus Verilog, Yosys with read_slang, OpenROAD and the stock
OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME`, KLayout
(the flow's GDS merge and the layout picture), GNU time, Python 3 with NumPy
(matplotlib for the plots), and `signoff`, the sign-off command of this
machine. Only a run of `signoff run signoff/pll.toml` whose last line is
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item is on the pending list. The release run, `signoff run signoff/pll.toml
--release` on a clean clone of commit aee26ad, ended with the last line
`SIGNOFF FAIL pll (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, so this release is not signed off: its one failed item,
model_agreement (199.8% at tt), is on the pending list, which the release
bars do not accept (datasheet section 9.2).

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Ports, operation, registers and every figure with its run |
| doc/wire_loads.rst, doc/crossings.rst | Margins at twice the wire loads and at the crossings, generated by benches/wire_table.py |
| doc/design_review.rst | Review findings, fixes and the runs that cover them |
| doc/notes/ | Design failures met, with cause and fix |
| rtl/README.md | The logic's sequence, supervision, crossings and register map |
| signoff/pending | Every row and part not met or not built yet |
