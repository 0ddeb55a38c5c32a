==========================================
gayring 4.0 GHz clock-synthesis PLL
==========================================

1 Description
=============

gayring is an integer-N, type-II charge-pump PLL that multiplies a 250 MHz
reference to 3.0, 3.5, 4.0 or 4.5 GHz for the transmit and clock-recovery
clocks of a serial transceiver. It is designed at transistor level on the
ASAP7 predictive PDK for its 0.7 V FinFETs, at 0.7 V ±5% from -40 to 125 °C.
The product rate is 4.0 GHz at a divide ratio of 16.

The oscillator is a four-stage differential multiple-pass ring in the
(N, x, sign) = (4, 2, +) configuration of Eken, *High Frequency Voltage
Controlled Ring Oscillators in Standard CMOS*, section 5.3. Each saturated
stage has a cross-coupled PMOS load, a main input pair from the previous
stage and an auxiliary pair fed forward from two stages back. A 5-bit band
code switches binary-weighted tail current together with matching tuning
loads, and the control voltage vctrl sets the strength of the PMOS tuning
loads. The ring's gain is negative, so the frequency falls as vctrl rises.

All figures in this datasheet come from the schematic netlists in
``spice/`` with the estimated wire loads of ``spice/pll.sp``. No layout is
drawn, and the model figures are not produced yet.

2 Blocks
========

Every analog block is one subcircuit in ``spice/``, and the top joins them
with wire loads of one cwire (0.15 fF) per micrometre of estimated route.
The blocks are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Devices
     - Design
   * - Bias
     - bias.sp
     - 12
     - Beta multiplier (K = 4, 3 kΩ·rscale) with start-up and enable
   * - Ring
     - vco.sp, vco_stage.sp
     - 161
     - (4,2,+) ring, 96-fin main and 32-fin feed-forward pairs, banked tail
   * - Ring buffer
     - d2s.sp
     - 18 (four copies)
     - AC-coupled self-biased inverters with a weak cross-coupled pair
   * - Prescaler
     - prescaler.sp
     - 13
     - TSPC divide-by-2
   * - Counter
     - counter.sp
     - 126
     - Five-flop TSPC Johnson counter, loads 6 to 9, div and div_mid
   * - PFD
     - pfd.sp
     - 50
     - TSPC flip-flops with keepers, NAND reset through a delay chain
   * - Charge pump
     - cp.sp
     - 126
     - Current steering, replica buffer on the dump node, 5-bit trim of
       2.5 µA units set by 0.25·vdd across 70 kΩ·rscale, hold and three
       force levels
   * - Filter
     - filter.sp
     - 3 passives
     - 6.0 kΩ in series with 16 pF, 0.9 pF across
   * - Clock gate
     - clock_gate.sp
     - 52
     - Two static flops, latch open while clk is low, NAND and driver

3 Ports
=======

The ports of the top subcircuit ``pll`` are listed in the table below. Every
digital input is 0.7 V CMOS and active high.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V ±5% analog supply and ground
   * - ref
     - input
     - 250 MHz reference
   * - ring_reset
     - input
     - Holds the ring in its start pattern and the counter in reset
   * - bias_en
     - input
     - Enables the bias
   * - band[4:0]
     - input
     - Ring band code
   * - trim[4:0]
     - input
     - Pump current in 2.5 µA units (16 gives 40 µA)
   * - load[3:0]
     - input
     - Counter load, 6 to 9, for N = 12 to 18
   * - hold
     - input
     - Turns both pump currents away from vctrl
   * - force_lo, force_mid, force_hi
     - input
     - Join vctrl to 0.40, 0.50 or 0.60 of vdd
   * - pfd_rst
     - input
     - Holds both PFD flip-flops reset
   * - gate_en
     - input
     - Opens the output clock gate
   * - vctrl
     - analog
     - Control voltage, for test
   * - clk_out
     - output
     - Gated output clock into 10 fF
   * - up, dn
     - output
     - PFD outputs toward the logic
   * - div, div_mid
     - output
     - Divided clock and its copy half a divider period later

4 Operation
===========

In lock the PFD compares the reference with the divided ring clock. Because
the ring's gain is negative, the PFD's dn pulse drives the pump's sourcing
switch and its up pulse the sinking switch, so a lagging divider lowers vctrl
and speeds the ring up. The pump's unit current is 0.25·vdd across a resistor
that scales with the filter's resistor, so the product Icp·R holds over
process, temperature and the passive spread.

The loop bench starts the loop as the logic would leave it after
calibration. It picks the band the way the sequencer's search does, walking
up at the middle force level until the count passes 4.0 GHz and keeping the
nearer of the last two bands. It measures that band's tuning curve, presets
vctrl to the 4.0 GHz point, holds the PFD for about 50 ns while the ring and the
pump's bias settle, and then releases it with the reference leading the
divider by 100 ps.

5 Characteristics
=================

The figures of the specification's rows are listed in the table below, each
with the corner and the run that made it. Runs named ``make loop`` and
``make blocks`` are the loop and blocks benches of
``benches/pll_bench.py`` at the named corner, on the schematic. A pending row
stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corners
     - Source
     - Run
   * - range_low
     - at most 3.0 GHz
     - 2.40 GHz (tt 2.36, ss 2.40, ff 2.24)
     - tt, ss, ff
     - schematic
     - make blocks
   * - range_high
     - at least 4.5 GHz
     - 4.83 GHz (tt 5.61, ss 4.83, ff 6.09)
     - tt, ss, ff
     - schematic
     - make blocks
   * - band_overlap
     - at least 30%
     - 66.2% (tt 67.9, ss 79.8, ff 66.2)
     - tt, ss, ff
     - schematic
     - make blocks
   * - bandwidth_low, bandwidth_high
     - 6 to 15 MHz
     - pending
     -
     - model
     - not built
   * - phase_margin
     - at least 50°
     - pending
     -
     - model
     - not built
   * - jitter
     - at most 5 ps rms (stretch 4)
     - pending
     -
     - model
     - not built
   * - relock
     - at most 2 µs
     - pending
     -
     - model
     - not built
   * - lock_typical
     - at most 20 ps
     - 5.93 ps
     - tt
     - schematic
     - make loop
   * - lock
     - at most 20 ps
     - 7.26 ps (tt 5.93, ss 1.33, ff 7.26)
     - tt, ss, ff
     - schematic
     - make loop
   * - spur
     - at most -35 dBc (stretch -40)
     - -63.4 dBc (tt -91.9, ss -63.4, ff -79.1)
     - tt, ss, ff
     - schematic, noiseless
     - make loop
   * - power
     - at most 12 mW
     - 0.91 mW
     - tt
     - schematic
     - make loop
   * - model_agreement
     - at most 20%
     - pending
     -
     - model
     - not built
   * - gate_pulse
     - at least 100 ps
     - pending (block deck: 109.5 ps at ss, 4.5 GHz)
     - tt, ss, ff
     - schematic
     - gate bench not built
   * - logic_bench, reset_test
     - 0
     - pending
     -
     - model, RTL
     - not built
   * - setup_slack, hold_slack, route_violations
     - 0 or more, 0
     - pending
     -
     - layout
     - not built

Further loop figures, from the same runs, are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Searched band
     - 19
     - 28
     - 15
   * - Preset vctrl (V)
     - 0.345
     - 0.335
     - 0.377
   * - Ring gain near 4.0 GHz (GHz/V)
     - -3.83
     - -4.32
     - -1.97
   * - Phase step at the first comparison (ps)
     - 100.3
     - 100.5
     - 100.4
   * - Settling within 20 ps after release (ns)
     - 47
     - 63
     - 43
   * - Supply power of the analog blocks (mW)
     - 0.91
     - 0.68
     - 1.24
   * - Loop simulation cost on the session build (s per simulated ns)
     - 1.09
     - 1.01
     - 1.14

The block decks' own figures are recorded in ``doc/notes/``. At tt the pump
gives 39.7 µA at code 16 with UP and DN within 0.61% over the window
(within 2.82% at ss), the PFD's reset pulse is 33.7 ps (45.4 ps at ss), and
the divider divides exactly from 3.0 to 5.0 GHz at every corner for every
load.

6 Corners
=========

The corners of the specification are listed in the table below. The loop and
blocks benches ran at all three. The crossings of the ranges (slow and cold,
fast and hot at low supply, passives against transistors) are not run yet,
except for the clock gate and pump block decks noted in ``doc/notes/``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd (V)
     - Temperature (°C)
     - rscale, cscale
   * - tt
     - typical
     - 0.700
     - 25
     - 1.0
   * - ss
     - slow
     - 0.665
     - 125
     - 1.2
   * - ff
     - fast
     - 0.735
     - -40
     - 0.8

7 Wire loads
============

The margins with every wire load doubled (cwire of 0.30 fF) are not measured
yet. The clock gate's block deck alone was run at ss with cwire doubled, and
its shortest pulse moved from 109.6 ps to 110.2 ps.

8 Limitations
=============

The reference is taken as noiseless. ngspice has no periodic noise analysis
and its devices are silent in transient, so no figure here is random jitter.
The spur figures come from noiseless transients with no mismatch, and the
pump's mismatch run is not made yet.
