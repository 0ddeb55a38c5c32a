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
clean clone of commit 9ab3ce7. "Schematic" means the transistor netlists of
`spice/` with estimated wire loads, and "mismatched" that the loop ran with
the worst of ten pump mismatch seeds on cp and pfd. "Model" means the real
logic around the real-number model, fitted at each corner from that
corner's block runs. The jitter is an estimate from the ring's impulse
sensitivity and the .noise runs of the blocks, shaped by the loop model,
with the reference taken as noiseless.

@TABLE@

A row marked pending stands in `signoff/pending` with its reason. The
margins at twice the wire loads are in doc/wire_loads.rst and the crossings
of the ranges in doc/crossings.rst, both included in the datasheet.

## Use

Two commands set up a fresh machine and run the work. The first runs the
main job, the closed transistor loop at the typical corner. The second
passes the tests of the measurement code, the model and the logic.

```
make loop CORNER=tt
make test
```

`make blocks CORNER=ss` runs the block benches, the model and the noise
budget at one corner, and `make logic` runs the logic bench. A bench runs
two ngspice jobs at once, and `BENCH_WORKERS=1` in the environment keeps it
to one, for several corners side by side. Outside CI, `make wires
CORNER=ss` runs the benches with every wire load doubled, `make crossings`
runs the blocks bench at the crossings of the ranges, and `make
jitter-check` compares a noisy ring transient with the jitter estimate.
`.ci/run` installs what the project uses, elaborates the top, lints the
logic, runs the tests and then `signoff run signoff/pll.toml` over every
corner. @CITIME@

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`,
Verilator 5, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy
(matplotlib for the plots), and `signoff`, the sign-off command of this
machine. Only a run of `signoff run signoff/pll.toml` whose last line is
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item is on the pending list. @VERDICT@

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Ports, operation, registers and every figure with its run |
| doc/design_review.rst | Review findings, fixes and the runs that cover them |
| doc/notes/ | Design failures met, with cause and fix |
| rtl/README.md | The logic's sequence, supervision, crossings and register map |
| signoff/pending | Every row and part not met or not built yet |
