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

Every row of the specification is listed in the table below with its limit,
its present figure, the corner, the source (schematic or model) and the run
that made it. A row marked pending stands in `signoff/pending` with its
reason.

RESULTS_TABLE

## Use

Two commands set up a fresh machine and run the work. The first runs the
main job, the closed transistor loop at the typical corner. The second
passes the tests of the measurement code.

```
make loop CORNER=tt
make test
```

`.ci/run` installs what the project uses, elaborates the top, runs the tests
and then `signoff run signoff/pll.toml` over every corner.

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
