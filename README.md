# gayring

gayring is a 4.0 GHz clock-synthesis PLL for the transmit and clock-recovery
clocks of a high-speed serial transceiver. It is an integer-N, type-II
charge-pump loop at transistor level on the ASAP7 predictive PDK, for its
0.7 V FinFETs at 0.7 V ±5% from -40 to 125 °C. A 250 MHz reference is
multiplied by 12, 14, 16 or 18 to 3.0, 3.5, 4.0 or 4.5 GHz. The oscillator is
a four-stage differential multiple-pass ring in the (4, 2, +) configuration,
with coarse bands from a switched tail current and fine tuning from the
control voltage on its PMOS loads.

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
        (logic: sequencer,             |
         search, trim, lock,           v
         loss of reference)      clock gate --> clk_out 4.0 GHz
```

Each block is one hand-written ngspice subcircuit in `spice/`, and
`spice/pll.sp` joins them with the wire loads of its floorplan estimate.

## Results

The rows of the specification are listed in the table below. A figure is
the worst over the corners it names. "Schematic" means the transistor
netlists of `spice/` with estimated wire loads, and no figure comes from the
model yet.

| Row | Limit | Figure | Corners | Source | Run |
|---|---|---|---|---|---|
| range_low | at most 3.0 GHz | 2.40 GHz (tt 2.36, ss 2.40, ff 2.24) | tt, ss, ff | schematic | `make blocks` at each corner |
| range_high | at least 4.5 GHz | 4.83 GHz (tt 5.61, ss 4.83, ff 6.09) | tt, ss, ff | schematic | `make blocks` at each corner |
| band_overlap | at least 30% | 66.2% (tt 67.9, ss 79.8, ff 66.2) | tt, ss, ff | schematic | `make blocks` at each corner |
| bandwidth_low | at least 6 MHz | pending | | model | not built |
| bandwidth_high | at most 15 MHz | pending | | model | not built |
| phase_margin | at least 50° | pending | | model | not built |
| jitter | at most 5 ps rms | pending | | model | not built |
| jitter_stretch | at most 4 ps rms (stretch) | pending | | model | not built |
| relock | at most 2 µs | pending | | model | not built |
| lock_typical | at most 20 ps | 5.93 ps | tt | schematic | `make loop CORNER=tt` |
| lock | at most 20 ps | 7.26 ps (tt 5.93, ss 1.33, ff 7.26) | tt, ss, ff | schematic | `make loop` at each corner |
| spur | at most -35 dBc | -63.4 dBc (tt -91.9, ss -63.4, ff -79.1) | tt, ss, ff | schematic, noiseless, no mismatch | `make loop` at each corner |
| spur_stretch | at most -40 dBc (stretch) | -63.4 dBc | tt, ss, ff | schematic, noiseless, no mismatch | `make loop` at each corner |
| power | at most 12 mW | 0.91 mW | tt | schematic | `make loop CORNER=tt` |
| model_agreement | at most 20% | pending | | model and schematic | not built |
| gate_pulse | at least 100 ps | pending | | schematic | gate bench not built |
| logic_bench | 0 failures | pending | | model | not built |
| reset_test | 0 unknown outputs | pending | | RTL | not built |
| setup_slack | at least 0 ns | pending | | layout | not built |
| hold_slack | at least 0 ns | pending | | layout | not built |
| route_violations | 0 | pending | | layout | not built |

The loop figures come from the whole transistor loop at divide ratio 16,
started from the searched band (19 at tt, 28 at ss, 15 at ff) with vctrl
preset to the 4.0 GHz point of its tuning curve and a 100 ps reference phase
step. The loop settled within 20 ps in 47 ns at tt, 63 ns at ss and 43 ns at
ff after the release, and each run went on to 0.30 µs.

A row marked pending stands in `signoff/pending` with its reason.

## Use

Two commands set up a fresh machine and run the work. The first runs the
main job, the closed transistor loop at the typical corner. The second
passes the tests of the measurement code.

```
make loop CORNER=tt
make test
```

`.ci/run` installs what the project uses, elaborates the top, runs the tests
and then `signoff run signoff/pll.toml` over every corner. A whole CI run
took about 40 minutes on eight cores with the stock ngspice 45 build, and its
sign-off run gave the same figures as the `make` runs in the results table.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`, Python
3 with NumPy (matplotlib for the plots), and `signoff`, the sign-off command of
this machine. Only a run of `signoff run signoff/pll.toml` whose last line is
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item is on the pending list.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Ports, operation and every figure with its run |
| doc/design_review.rst | Review findings, fixes and the runs that cover them |
| doc/notes/ | Design failures met, with cause and fix |
| signoff/pending | Every row and part not met or not built yet |
