==========================================
gayring 4.0 GHz clock-synthesis PLL
==========================================

1 Description
=============

gayring is an integer-N, type-II charge-pump PLL that multiplies a 250 MHz
reference to 3.0, 3.5, 4.0 or 4.5 GHz for the transmit and clock-recovery
clocks of a serial transceiver. It is designed at transistor level on the
ASAP7 predictive PDK for its 0.7 V FinFETs, at 0.7 V ±5% from -40 to 125 °C.
At 0.735 V and 125 °C the loop does not lock at every ratio (section 7.1).
The product rate is 4.0 GHz at a divide ratio of 16.

The oscillator is a four-stage differential multiple-pass ring in the
(N, x, sign) = (4, 2, +) configuration of Eken, *High Frequency Voltage
Controlled Ring Oscillators in Standard CMOS*, section 5.3. Each saturated
stage has a cross-coupled PMOS load, a main input pair from the previous
stage and an auxiliary pair fed forward from two stages back. A 5-bit band
code switches binary-weighted tail current together with matching load
branches, and the control voltage vctrl sets the strength of the PMOS tuning
devices in those branches. The ring's gain is negative, so the frequency
falls as vctrl rises. Every device is drawn at the kit's one gate length of
20 nm.

A SystemVerilog controller, clocked by the reference and by the divider,
starts the loop, picks the band by frequency count, trims the pump current
from the gain counted at two forced control voltages, and supervises lock
and the reference.

Figures marked schematic come from the transistor netlists in ``spice/``
with the estimated wire loads of ``spice/pll.sp``. Figures marked model come
from the real-number model in ``model/`` around the real logic, fitted at
the same corner from the block runs. No analog layout is drawn. The logic
is placed and routed by the stock ORFS flow, and its figures are marked
layout. Sections 6.1 and 6.2 hold the figures of ``signoff run
signoff/pll.toml`` inside ``.ci/run`` on a clean clone of commit 60498c6.
Every other table names its run; those of sections 6.4 to 6.7 are of the
earlier sign-off run of commit 039fddb.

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
     - 27
     - Beta multiplier (K = 4, 6.5 kΩ·rscale) plus a gate voltage across 14 kΩ·rscale, summed at the output diode, with start-up, enable and a 10 kΩ, 130 pF vbn filter
   * - Ring
     - vco.sp, vco_stage.sp
     - 225
     - (4,2,+) ring, 192-fin main and 64-fin feed-forward pairs, banked
       tail switched at its sources, load branches of a tuning and a fixed
       device per band group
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
     - 175
     - Current steering, replica buffer on the dump node (about 15 µA a
       half, so that it takes a die's UP and DN difference), 5-bit trim with a
       switch pair for each bit, unit current 0.5·vdd across 140 kΩ·rscale,
       hold and three force levels
   * - Filter
     - filter.sp
     - 3 passives
     - 6.0 kΩ in series with 16 pF, 0.9 pF across
   * - Clock gate
     - clock_gate.sp
     - 52
     - Two static flops, latch open while clk is low, NAND and driver
   * - Logic
     - rtl/
     - 2577 cells, 312 µm² after routing (section 6.8)
     - Sequencer, band search, pump trim, lock and loss-of-reference
       detection, registers

2.1 Junction areas
------------------

The ASAP7 model cards leave their junction section empty, so a device has
junction capacitance only where its instance gives ``asej``, ``adej``,
``psej`` and ``pdej``, and the model then takes them as totals for the
device. Every device in ``spice/`` and in the bench decks carries them,
worked out per fin from the ASAP7 design rule manual, sections 3.3 to 3.5:
a fin pitch of 27 nm (FIN.S.1), a gate pitch of 54 nm with a 20 nm gate
(GATE.S.1, GATE.W.1), so 34 nm of diffusion between two gates, and an
active width that grows by 27 nm a fin (ACTIVE.W.2). Each diffusion is
drawn between two gates on the pitch, real or dummy, so it is 34 nm long
and never shorter than the 25 nm of GATE.ACTIVE.EX.2. The values per fin
are given in the table below.

.. list-table::
   :header-rows: 1

   * - Diffusion
     - Area per fin (m²)
     - Perimeter per fin (nm)
     - Used for
   * - End
     - 9.18e-16 (27 nm × 34 nm)
     - 95 (27 + 2 × 34, the edges that do not face the gate)
     - either side of a device of up to four fins, drawn as one finger
   * - Shared
     - 4.59e-16 (half the region)
     - 34 (half of the two 34 nm edges)
     - the node between two devices of a series stack, and both sides of a
       device above four fins, drawn as fingers that share their diffusions

A value is the figure per fin times ``nfin``. ``benches/netrules.py`` fails
a device without the four values or with values that fit neither row, in
the cells and in the bench decks. With the model's default junction
densities (5e-4 F/m² of area and 5e-10 F/m of sidewall at zero bias) an end
diffusion holds 0.46 aF of area and 48 aF of sidewall a fin, so the
perimeter sets the junction load.

3 Ports
=======

3.1 Analog top
--------------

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
     - Pump current in units of 0.5·vdd/(140 kΩ·rscale), 2.51 µA at tt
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

3.2 Logic
---------

The logic's top is ``pll_ctrl`` in ``rtl/pll_ctrl.sv``. Its outputs drive the
analog top's control inputs of the same names, and its ports are listed in
the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - input
     - 1
     - 250 MHz reference, clocks the sequencer, search, trim, lock
       detection and registers
   * - div_mid
     - input
     - 1
     - Divider output, clocks the counting and the loss-of-reference
       detector
   * - rst_n
     - input
     - 1
     - Asynchronous reset, low active, released through synchronisers
   * - up, dn
     - input
     - 1 each
     - Buffered PFD outputs
   * - addr, wdata, we
     - input
     - 4, 8, 1
     - Register address, write data and write strobe on ref_clk
   * - rdata
     - output
     - 8
     - Register read data, decoded from addr
   * - band, trim, load
     - output
     - 5, 5, 4
     - Band code, pump trim code, counter load
   * - ring_reset, bias_en, hold, pfd_rst, gate_en
     - output
     - 1 each
     - Analog controls
   * - force_lo, force_mid, force_hi
     - output
     - 1 each
     - Force switches, at most one closed
   * - lock, lor, fault
     - output
     - 1 each
     - Status. lock is low while lor is set.

The top's parameters are listed in the table below. Every run uses the
defaults except the loop bench, which builds the logic with
shorter waits and a shorter lock count and states them in section 6.3.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Function
   * - BIAS_CYCLES
     - 3072
     - Bias wait in reference cycles (12.3 µs)
   * - SETTLE_CYCLES
     - 64
     - Cycles at the preset force level before the release
   * - LOCK_CYCLES
     - 256
     - Consecutive clean reference cycles that declare lock
   * - DELAY_PS
     - 200
     - Delay of the pulse-width chain in simulation. The synthesised chain
       of kit buffers sets its own.

4 Operation
===========

4.1 Start-up and calibration
----------------------------

After reset the sequencer enables the bias and waits 3072 reference cycles
(12.3 µs), which covers the settling of the vbn filter to 1% with its R and
C at 1.2 (10.8 µs at ss). It then releases the ring on band 0 with vctrl
forced to 0.50·vdd and counts div_mid over 128 reference cycles. A count
outside the band's expected range resets the ring and repeats the count, and
the third failure raises fault. The search steps up one band at a time until
the count passes 128 and keeps the nearer of the last two bands, so no probe
runs the divider more than one band above the target.

On that band the pump trim counts div_mid over 1024 reference cycles at
0.40·vdd and at 0.60·vdd. The difference is Kvco·ΔV·T/N in counts, and the
trim code is round(1434/difference) within 1 to 31, which holds the loop
bandwidth because both the forced step and the unit current follow vdd. A
difference below 46 counts, where the code would stop at 31, raises fault.
The lock point is then extrapolated from the two counts. When the count
extrapolated to 0.35·vdd falls short of the target the band moves one step
up, and when the count at 0.60·vdd is still above the target it moves one
step down. The trim is then counted again once, and fault is raised if the
new band does not reach either or the move would leave the band range.

The force level nearest the predicted lock point is closed for 64 reference
cycles. The release then opens the force switches and holds the ring and the
counter in reset for two reference cycles. On the reference edge that lets
them go the pump's hold falls, and the PFD leaves reset half a period later,
so the first comparison reaches the filter and not the pump's dump node.
Lock is declared after 256 consecutive clean reference cycles, and the
output gate opens one cycle after that.

The manual-mode bit is taken when the sequence starts. In manual mode the
search and the trim are skipped, and the loop is released from force_mid on
the band and trim codes of MANUAL_BAND and MANUAL_TRIM.

The cold starts of the logic bench on the tt fit took the times listed in the
table below (``make logic``, model, commit 905fc46).

.. list-table::
   :header-rows: 1

   * - N
     - Band
     - Trim code
     - Counts at 0.40 and 0.60 of vdd
     - Lock after reset
   * - 12
     - 7
     - 11
     - 1096, 968
     - 27.6 µs
   * - 14
     - 11
     - 10
     - 1084, 947
     - 30.7 µs
   * - 16
     - 16
     - 10
     - 1117, 973
     - 33.2 µs
   * - 18
     - 20
     - 9
     - 1092, 939
     - 35.6 µs

4.2 Loop
--------

In lock the PFD compares the reference with the divided ring clock. Because
the ring's gain is negative, the PFD's dn pulse drives the pump's sourcing
switch and its up pulse the sinking switch, so a lagging divider lowers vctrl
and speeds the ring up. The pump's unit current is half of vdd across a
resistor that scales with the filter's resistor, so the product Icp·R holds over
process, temperature and the passive spread.

4.3 Supervision
---------------

A reference cycle is clean when it holds exactly one div_mid edge and
neither up nor dn is still high when its copy through a chain of kit buffers
rises. The flow places the chain between 200 ps at the fast corner and
450 ps at the slow one. Lock is declared after 256 consecutive clean cycles,
counted on a nine-bit run counter, and lost on the first unclean cycle. A
loop whose phase error passes through zero at a slip of 0.1% stays clean for
at most 202 cycles with the chain at 450 ps, so it is never declared locked.

If lock is not declared within 4 µs of a release while the reference is
present, or within 4 µs of its loss, or the loop makes eight cycle slips
after the loss, the sequencer closes the output gate and restarts from the
band search. The gate stays open while lock is lost until lock returns or
the restart comes. The count of failed searches clears only after lock has
held for 65536 reference cycles (262 µs), so a loop that locks briefly and
slips again ends in fault after three searches. The band and the pump trim
are chosen only at calibration. A temperature change after calibration moves
the lock point. Where the lock point leaves the band's control range, lock
is lost, and the restart described above closes the output gate and runs the
band search again. A write of a new divide
ratio, of the restart bit or of a new manual-mode bit also restarts the
sequence. Every restart and every fault closes gate_en and keeps the ring
running for three reference cycles before it raises ring_reset, because the
clock gate's synchroniser runs on the ring, and the divider's load changes
only while the counter is held in reset.

The loss-of-reference detector samples a flop toggled by the reference on
every div_mid edge. It is armed once lock is first declared and stays armed
through relock. While lock is declared, a sample without a toggle raises
hold, which the next toggle clears. Two samples in a row without a toggle
raise lor, which freezes band and trim, closes force_mid so that leakage
cannot walk vctrl away, and drops gate_en from the divider's domain. When
four reference edges have been seen again, the loop is released as after
calibration. Relock is measured from the reference's first edge back to the
reopening of the output gate.

The supervision cases of the logic bench gave the results listed in the
table below (``make logic``, model on the tt fit, commit 905fc46).

.. list-table::
   :header-rows: 1

   * - Case
     - Chain
     - Result
   * - 200 ns loss of reference at N = 16, eight stop phases
     - 200 ps
     - lor 6.2 ns after the first missing edge, gate open again 1.26 µs
       after the return
   * - The same at N = 12 and N = 18
     - 200 ps
     - Gate open again after 1.24 µs and 1.13 µs
   * - One missing reference edge
     - 200 ps
     - Lock lost once and declared again after 1.28 µs, no lor
   * - 100 ps reference phase step at N = 16 (both signs) and N = 18
     - 200 ps
     - Lock held
   * - Ring fixed 0.1% and 0.5% fast, error through zero
     - 450 ps
     - Longest clean run 202 and 42 cycles, no lock, fault after three
       searches
   * - Ring fixed 0.05% fast, error through zero
     - 200 ps
     - Longest clean run 152 cycles, no lock, fault after three searches
   * - Ring fixed 0.05% fast, error through zero
     - 450 ps
     - Longest clean run 402 cycles, lock shown, fault after three searches

A slip of 0.05% passes through zero at 2 ps a cycle, so with the chain at
450 ps and a 48 ps reset pulse it stays clean for about 400 cycles and is
declared locked, and the output gate opens until the restart. The rule
rejects every slip through zero of 0.079% or more at the slow bound and
0.030% or more at the fast one. A count of 512 would reject 0.05% at the slow
bound but take relock to about 2.3 µs, over the 2 µs limit. The bench keeps
this case as a listed miss (``doc/notes/logic-slow-slip.md``).

5 Registers
===========

The registers are written on ref_clk while we is high, and rdata is decoded
from addr. The lock output combines the lock detector with lor from the
divider's domain, so STATUS reads it through its own synchroniser. The
registers are listed in the table below, and unlisted addresses read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x0
     - CONTROL
     - 0
     - W
     - 0
     - Restart from the band search (reads 0)
   * - 0x0
     - CONTROL
     - 1
     - RW
     - 0
     - Manual band and trim. The sequence takes the bit when it starts,
       and a write that changes it restarts the sequence.
   * - 0x1
     - RATIO
     - 4:0
     - RW
     - 16
     - Divide ratio N. Only 12, 14, 16 or 18 are taken, and a write
       restarts the sequence.
   * - 0x2
     - MANUAL_BAND
     - 4:0
     - RW
     - 0
     - Band used in manual mode, taken at once while manual mode is in use
   * - 0x3
     - MANUAL_TRIM
     - 4:0
     - RW
     - 16
     - Trim code used in manual mode, taken at once while manual mode is in
       use
   * - 0x4
     - STATUS
     - 0, 1
     - R
     - 0
     - lock, lor, each through a two-flop synchroniser on ref_clk
   * - 0x4
     - STATUS
     - 2
     - R
     - 0
     - fault
   * - 0x4
     - STATUS
     - 3
     - R, W1C
     - 0
     - Error, set by a ratio write of any other value
   * - 0x4
     - STATUS
     - 7:4
     - R
     - 0
     - Sequencer state
   * - 0x5
     - BAND
     - 4:0
     - R
     - 0
     - Band in use
   * - 0x6
     - TRIM
     - 4:0
     - R
     - 16
     - Trim code in use
   * - 0x7, 0x8
     - COUNT_LO
     - 11:0
     - R
     - 0
     - Count at 0.40·vdd, low byte then high bits
   * - 0x9, 0xA
     - COUNT_HI
     - 11:0
     - R
     - 0
     - Count at 0.60·vdd, low byte then high bits
   * - 0xB
     - FAULT_CAUSE
     - 2:0
     - R
     - 0
     - 1 band count, 2 gain, 3 reach, 4 no lock

6 Characteristics
=================

Sections 6.1 and 6.2 are generated from the sign-off run named in them,
whose circuits, logic and benches are those of the present design. The
tables of sections 6.3 to 6.8 come from older runs, each named where it
gives a figure. Some of them, from the sign-off run of commit 039fddb, are
of circuits that had no junction areas, an unfiltered bias and the ring at
half its present size.

6.1 Rows of the specification
-----------------------------

.. include:: results.rst

The margins at twice the wire loads are in section 8, from runs of earlier
circuits.

6.2 Figures by corner
---------------------

.. include:: results_by_corner.rst

The ring's tuning curves at tt are plotted below
(``doc/plots/tuning_curves.png``, from the blocks run at tt of the sign-off
run of commit dd5b40d, schematic).

.. image:: plots/tuning_curves.png
   :width: 400px

6.3 Loop under the logic
------------------------

The loop bench in CI runs the two-run form of the specification at every
corner, because the whole transistor loop took 48.8, 45.3 and 58.1 CPU
minutes at tt, ss and ff in the sign-off run of commit 1d36c7b, over the 30
minutes that one loop run may take. The form is a parameter of the bench,
and ``make loop FORM=whole`` runs the whole transistor loop outside CI as
described at the end of this section.

Both runs start from the same block runs. The band and trim code are the
start that the logic's band search, pump trim and band move reach at N = 16
on the bench's own ring runs near the band of ``rtl/ring_tables``. At that
code and near the band's 4.0 GHz point the bench takes the worst of pump
mismatch seeds 1 to 10 on cp and pfd. A block deck of the pump, the filter
and the running ring at the lock point (``benches/decks/vctrl_node.sp``)
gives the capacitance on vctrl from a charge step of each sign, and the
same value goes to the model.

The settling run is the loop deck under the real logic of ``rtl/``, built
with Verilator through ngspice's vlnggen and run as one d_cosim instance,
with the bias, PFD, pump and filter on transistors and every wire load of
the top on the nets that remain. The ring, its buffers, the prescaler, the
counter and the clock gate are one behavioural block
(``benches/decks/ring_model.sp``, built by ``benches/settling.py``). Its
oscillator is a d_osc whose frequency is the band's tuning curve from the
bench's own ring run at the corner, and it restarts on a whole cycle when
ring_reset falls. The prescaler and counter are a d_state table that
divides by twice the load at the logic's load pins, and the clock gate
passes the oscillator while gate_en is high. A capacitor on vctrl carries
the node capacitance of the block deck less the filter's C2 and the route
(14.5 fF of 919 fF at tt), so the pump's own output capacitance, which is
part of it, is counted twice. The bench drives ngspice in pipe mode (``benches/spice_pipe.py``), so
it can stop the run, judge it and go on. The filter's integrating node
starts at a preset against the pull of force_mid, and the reference is
moved so that the first comparison starts about 20 ps plus a number of
cycles of the ring's drift from zero. The bench checks that hold is low
through the first pump pulse after the release and that a first pulse
wider than the reset pulse moves vctrl with the pump's sign.

The logic is built with a bias wait of 3 reference cycles, a PRESET settle
of 4 cycles and a lock count of 24 clean cycles, in place of the product's
3072, 64 and 256. Once the output gate has been open for 3 cycles, the
bench checks the last 20 reference cycles every 20 cycles: exactly 16
clk_out periods in every divider period, a phase-error slope that cannot
carry the error out of the 20 ps band within 200 cycles, and vctrl within
3 mV. The run goes on by at most three such steps. Lock error and static
offset are read over the 20 cycles before the step. The reference is then
moved 100 ps late in its low phase, and the run goes on for 19 reference
cycles. model_error_pct compares the first 18 errors after the step, less
the mean error of the 20 cycles before it, with the model's response to
the same step from lock. It is the larger of the rms difference up to the
model's first zero crossing and the difference of the times to half the
step, both as a share of the step (``model/step.py``). The largest time
step is 6 ps. At 8 ps the run stopped at ff with a time step too small, as
it did at tt with 10 and 20 ps, once d_osc followed a moving vctrl. The
spur of this run (settling_spur_dbc) is read from the edges of a ring that
follows the curve at the run's vctrl, integrated on a 0.5 ps grid, because
d_osc places its edges on the simulator's time points.

The second run holds the whole top on transistors for ten reference cycles
(``benches/decks/loop_cycles.sp``), with the band, trim and load codes
held by sources, vctrl and the filter's integrating node at the settling
run's means before the step, and vbn at its operating point. The pump's
bias takes about 40 ns to come up from zero and an operating point of the
whole top does not converge, so the ring stays in reset and the pump on
hold until 44 ns. The ring's second divider period gives its frequency
against the band's curve (at most 2% apart), the reference is set 50 ps
ahead of the divider edge that follows, and hold and then the PFD's reset
fall before it. The run fails unless every divider period holds exactly 16
clk_out periods, the first error lies within 15 ps of the 50 ps aimed at,
the change of vctrl over the ten cycles corrects the error on the curve's
gain, the error moves towards zero, and the slope of each divider period's
frequency against its mean vctrl lies within 0.7 to 1.3 times the curve's
gain. power_mw is read over the ten cycles, and cycles_spur_dbc over cycles
2 to 10 against a cubic fit of the clk_out edges, which takes off the
loop's correction. spur_dbc is the larger of the two spur figures. The
largest time step is 4 ps at tt and ss and 3 ps at ff.

The figures of the split form in the sign-off run of commit 60498c6 on a
clean clone (schematic, worst pump seed, behavioural ring in the settling
run) are listed in the table below. The rows of sections 6.1 and 6.2 come
from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band and trim code of the start, pump seed
     - 16, 10, 4
     - 17, 13, 4
     - 13, 14, 5
   * - Settling run: release and lock declared by the logic (ns)
     - 49.3, 161.3
     - 49.5, 161.4
     - 49.4, 161.3
   * - Settling run: lock_error_ps and static_offset_ps
     - 1.29, -1.25
     - 5.00, 4.51
     - 4.97, -2.96
   * - Settling run: model_error_pct
     - 7.86
     - 2.20
     - 6.16
   * - settling_spur_dbc and cycles_spur_dbc
     - -90.3, -52.9
     - -82.4, -61.6
     - -74.1, -58.1
   * - Cycles run: first and tenth error (ps)
     - 50.3, 3.9
     - 50.3, -2.7
     - 50.4, -20.6
   * - Cycles run: ring off its curve (%), gain against the curve's
     - -0.003, 1.00
     - 0.08, 1.07
     - 0.10, 1.01
   * - Cycles run: power_mw
     - 2.00
     - 1.50
     - 2.70
   * - CPU of the settling run and the cycles run (min)
     - 6.74, 11.46
     - 6.80, 9.15
     - 7.10, 12.82
   * - CPU per simulated ns of the two runs (s)
     - 1.22, 6.96
     - 1.23, 5.56
     - 1.28, 7.81

The cycles spur is read while the loop corrects a 50 ps error, so it lies
well above the settled figure and is the one held to the spur rows. At ff
the error passed through zero to -20.6 ps by the tenth cycle, which the
check accepts, since it asks only that the error moved towards zero. The
two runs together stay within the 30 CPU minutes a corner.

The whole form runs the same deck with the transistor ring, buffers,
dividers and clock gate in place of the behavioural block, to the same
settling checks and step, at 4 ps (3 ps at ff), and reads spur and power
over the 20 cycles before the step.

The figures of the whole form in the sign-off run of commit deecba7 in CI
(schematic, worst pump seed) are listed in the table below, with the ss run
of commit 68ef4d3 made alone with ``make loop CORNER=ss``, because the ss
run in CI found 17 of the 18 phase errors that its comparison takes (the
fix of that commit).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band and trim code of the start
     - 16, 10
     - 17, 13
     - 13, 14
   * - Pump seed and its UP/DN mismatch (%)
     - 4, -4.95
     - 4, -2.64
     - 5, -5.98
   * - Capacitance on vctrl from the block deck (pF)
     - 0.919
     - 1.098
     - 0.742
   * - Release and lock declared by the logic (ns)
     - 49.8, 161.7
     - 49.9, 161.8
     - 49.7, 161.6
   * - Settling steps taken, and the step (ns)
     - 0, 256.6
     - 0, 256.7
     - 0, 256.6
   * - lock_error_ps
     - 8.65
     - 19.68
     - 12.47
   * - static_offset_ps
     - -8.22
     - -15.23
     - -8.17
   * - spur_dbc
     - -81.9
     - -69.0
     - -72.4
   * - power_mw
     - 2.002
     - 1.525
     - 2.687
   * - Lock held through the step
     - yes
     - yes
     - yes
   * - First pump pulse: net width (ps) and change of vctrl (mV)
     - -7.6, 0.084
     - 17.6, 0.082
     - -18.3, -1.161
   * - model_error_pct (rms part, half-time part)
     - 7.34 (3.20, 7.34)
     - 6.63 (4.12, 6.63)
     - 1.02 (1.02, 0.37)
   * - Loop run CPU (min) and CPU per simulated ns (s)
     - 25.53, 4.66
     - 20.24, 3.65
     - 28.75, 5.25
   * - Loop bench CPU (min)
     - 27.34
     - 21.88
     - 30.96

The logic held lock through the step at every corner that was run. The run
CPU time of the loop at each corner is recorded against the 30 minutes that
one loop run may take. The phase error after the release at tt is plotted
below (``doc/plots/lock_transient.png``, from the loop run at tt of the
sign-off run of commit dd5b40d, which started from the force level and
had no phase step, schematic, worst pump seed). It was not redrawn from
the present bench.

.. image:: plots/lock_transient.png
   :width: 400px

6.4 Jitter and phase noise
--------------------------

The jitter row is an estimate. The ring's impulse sensitivity comes from 20
charge kicks of 100 aC on each of its eight output nodes, spread over one
cycle in a single transient at the loop's lock point, and its noise sources
from .noise runs (sparse solver) at 8 bias points across the cycle, with
white and flicker parts (``benches/ring_noise.py``). The pump, the filter
resistor and a PFD gate have .noise runs of their own. ``model/noise.py``
shapes each source with the loop's transfer functions at the trimmed code
of the model's cold start at N = 16, and integrates the output phase noise
from 10 kHz to 100 MHz.

Every node that reaches the ring is in the budget. vctrl carries the pump's
and the filter resistor's noise through the loop model's Kvco. vbn carries
the bias's noise, taken from a .noise run of the bias cell at its filtered
output with the ring as its load, through the ring's sensitivity to vbn.
That sensitivity, and the ones to vctrl and to the supply, come from short
stepped runs of the ring at the lock point (``benches/ring_noise.py``), and
the vctrl figure is checked against the model's Kvco. The supply is an
ideal source in every bench, and no supply noise is in the budget, because
the specification gives none. Its sensitivity is printed for the
supply-regulated variant. The reference is taken as noiseless. The
jitter-power figure of merit is 10·log10(σ²·P/1 mW), with σ the jitter in
seconds and P the ring core's power from the same noise run. The figures of
the blocks bench in the sign-off run of commit 039fddb are listed in the table
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Jitter, 10 kHz to 100 MHz (ps rms)
     - 3.91
     - 4.74
     - 3.66
   * - From the ring (ps rms)
     - 3.83
     - 4.69
     - 3.63
   * - From the pump and its bias (ps rms)
     - 0.19
     - 0.21
     - 0.14
   * - From the filter resistor (ps rms)
     - 0.74
     - 0.64
     - 0.39
   * - From the PFD and divider (ps rms)
     - 0.09
     - 0.13
     - 0.06
   * - Free-running ring phase noise at 1 MHz (dBc/Hz)
     - -78.8
     - -78.1
     - -79.0
   * - Ring figure of merit (dBc/Hz)
     - -151.8
     - -152.4
     - -150.7

The output phase noise by source at ss, the corner with the most jitter, is
plotted in ``doc/plots/phase_noise.png``, drawn by ``benches/plots.py``
(``make plots CORNER=ss PLOTS=phase_noise``) from the blocks run at ss of
the sign-off run of commit dd5b40d (model from schematic noise runs). The
bias's noise on vbn sets the total below about 500 kHz, the filter
resistor and the ring share it around the loop bandwidth, and the ring sets
it from about 5 MHz up.

.. image:: plots/phase_noise.png
   :width: 400px

One transient of the free-running ring at tt, outside CI (``make
jitter-check``), injects seeded ``trrandom`` currents sized from the white
part of the .noise runs into the eight ring nodes. Its accumulated jitter
over 400 cycles is 630.3 fs rms a cycle against 615.6 fs predicted by
``model/noise.py`` from the ring's impulse sensitivity, a variance ratio of
1.048 ± 0.113 and an rms ratio of 1.024 (commit a4e1f8b, schematic,
``doc/notes/ring-jitter-cross-check.md``). The check does not cover the
flicker part or the weighting of the noise over the cycle.

6.5 Mismatch
------------

The pump and the PFD carry a threshold offset on every device, drawn from
sigma_vt_fin/sqrt(nfin) with ten fixed seeds (1 to 10), because the kit's
model cards take no samples (``benches/mismatch.py``). The blocks bench runs
the pump deck at codes 4 to 7 and the PFD deck at each seed. The loop bench
picks the seed with the largest UP/DN mismatch at its own trim code and runs
the loop on that instance. The pump deck solves each pair of codes under
KLU, and a pair that KLU leaves unsolved is solved again under the default
solver (seed 2, codes 6 and 7 at ff). The figures of the sign-off run of
commit 039fddb are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Worst pump UP/DN mismatch, codes 4 to 7, 0.20 to 0.45 V (%), and its seed
     - -8.39, seed 5
     - 7.23, seed 8
     - -9.61, seed 5
   * - Worst PFD skew, UP less DN pulse width (ps)
     - 2.20
     - 3.13
     - 1.69
   * - Loop bench trim code, its worst seed and that seed's mismatch (%)
     - 13, seed 4, -3.85
     - 17, seed 4, 2.46
     - 19, seed 10, -4.59

The source and sink units of the trim bits are stacks of four 2-fin devices
and the replica leg is 16 such units, which cut the worst seed's mismatch at
the loop's trim codes from 13 to 20% to under 5%
(``doc/notes/pump-matching-second-attempt.md``). At the low codes 4 to 7 the
worst seed still gives 7 to 10%, past the 5% that the pump holds without
offsets, because the unit reference is one fin a device. The clock gate
runs with mismatch seeds 1 to 5 on all of its devices in the gate bench
(section 6.7).

6.6 Trimmed loop at N = 16
--------------------------

The trim bench (``python3 benches/pll_bench.py trim``) holds the loop after
the pump trim at the product ratio in about one CPU minute a corner, so a
circuit fault that moves the loop can be planted against it rather than
against the blocks bench. It runs the pump deck at all 32 trim codes and one
stepped ring run of three bands at the ring table's five control voltages,
from the band that ``rtl/ring_tables`` names for the corner, and more bands
if the search leaves the three. The logic's band search, gain count, trim
code (1434 over the gain, as in ``rtl/pump_trim.sv``) and one-band move are
then applied to the counts of those curves, and the loop equations give the
bandwidth and phase margin at N = 16. The logic's counts are whole numbers,
so where two bands lie nearly equally far from the target every band and
trim code that whole counts allow is evaluated, and the rows take the least
and greatest bandwidth and the least margin over them. The three rows are
the project's own, with the specification's limits. The figures of the
sign-off run of commit 039fddb are listed in the table below. They come
from the model, with the gain and the pump current from schematic runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Starts that whole counts allow
     - 1
     - 3
     - 4
   * - Bandwidth, least and greatest (MHz)
     - 9.967, 9.967
     - 7.232, 10.010
     - 8.443, 10.463
   * - Least phase margin (deg)
     - 59.31
     - 59.35
     - 54.09
   * - Start of the greatest bandwidth: band, trim code, Kvco (GHz/V), Icp (µA)
     - 12, 13, 3.567, 29.90
     - 13, 16, 2.974, 30.14
     - 15, 19, 2.372, 57.13
   * - Trim bench CPU (min)
     - 0.84
     - 0.65
     - 1.08

At the start that the blocks bench's model reaches (band 12 with code 13 at
tt, band 12 with code 17 at ss, band 15 with code 19 at ff) the two benches
agree within 0.05% in Kvco and 0.03% in bandwidth
(``doc/notes/trim-bench.md``).

6.7 Clock gate
--------------

The gate bench (``benches/gate_bench.py``) holds the gate_pulse row. The
4.0 GHz clock comes from a 20 ps source through 100 Ω and a two-inverter
buffer, and ``gate_en`` from a source through 100 Ω and a minimum logic
inverter. Each of clk, en and out carries its route load from
``spice/pll.sp``, and out drives 10 fF. One transient for each circuit holds
40 toggles of ``gate_en``, five clock periods and 6.25 ps apart, so the
rising toggles fall at 20 phases from 0 to 237.5 ps after a clock source
edge and the falling toggles at the 20 phases between them. The circuits
are the nominal gate and mismatch seeds 1 to 5, each with ``delvtrand`` on
all 52 devices from sigma_vt_fin/sqrt(nfin). A pulse is the time between two
half-supply crossings of out, and the row takes the shortest over every
toggle and circuit. The figures of the sign-off run of commit 039fddb are
listed in the table below, all from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Shortest pulse (ps)
     - 123.94
     - 120.53
     - 123.69
   * - Its circuit, phase and toggle
     - seed 1, 206.25 ps, falling
     - seed 1, 81.25 ps, falling
     - seed 3, 0 ps, rising
   * - Shortest pulse of the nominal gate (ps)
     - 124.60
     - 121.58
     - 124.01
   * - Shortest pulse of seeds 1 to 5 (ps)
     - 123.94, 124.61, 124.84, 124.50, 124.76
     - 120.53, 121.71, 122.33, 121.45, 121.82
     - 124.44, 124.03, 123.69, 124.09, 123.90
   * - Gate bench CPU (min)
     - 1.79
     - 1.89
     - 1.84

In every circuit the shortest pulse of a toggle is the half period of the
enabled clock less its duty error, and it varies by at most 0.13 ps from one
toggle to the next. The seeds move it by up to 1.05 ps. The bench checks
that each toggle reaches ``en`` within one clock period of its source edge,
that out switches after a rising toggle and stops after a falling one
within the window, and stops with a failure otherwise
(``doc/notes/clock_gate-bench.md``).

6.8 Logic layout
----------------

The logic is taken through the stock ORFS flow for the asap7 platform by
``flow/run.sh`` with ``flow/config.mk`` and ``flow/constraint.sdc``, from
synthesis with the slang front end to the final report. The flow's LVS step
is not run, because it fails as installed. ref_clk is clocked at 4000 ps and
div_mid at 1900 ps, below the 1908 ps that the ring's highest frequency at ff
(6.29 GHz, range_high of the sign-off run of commit ce81ffc) gives at the
smallest ratio of 12, which the band search can briefly probe. The PFD
pulses are clocks of their own that reach the wide-pulse flops through the
delay chains, and the four clocks are asynchronous groups joined only
through the synchronisers of rtl/README.md section 3. A late derate of 1.05
and an early derate of 0.95 apply to every path. Timing is judged at the
platform's slow library (SS, 0.63 V, 100 °C) and fast library (FF, 0.77 V,
25 °C), which are the flow's corners, not the specification's. The flow
keeps the platform's own list of cells barred from use, so hold repair and
the port buffers take BUFx2.

Each pulse-width chain of the lock detector is fifteen BUFx12 buffers,
held with ``set_dont_touch`` so that the flow neither removes nor resizes
them. A cycle is clean only if its UP and DN pulses are narrower than the
chain's delay, which must be at least 200 ps at the fast library and at most
450 ps at the slow one. The window allows a slow-to-fast ratio of 2.25.
The ratio of a BUFx12 chain is about 1.90, against 2.07 for the kit's hold
buffers, which would leave less than 10 ps of margin at the fast end. The
flow bench adds the rising delays of every stage, as timed on the extracted
layout, for each chain and corner. The rows take the smaller delay of the
two chains at the fast library and the larger one at the slow library.

The XNOR and the flop's setup take about 30 ps off the chain, so fourteen
stages (212.6 ps at the fast library, commit 32c7e3e) left the widest clean
pulse at 184 to 194 ps, and a fifteenth stage brings it near 200 ps
(``doc/notes/lock-chain-delay.md``). The figures of ``signoff sim
signoff/pll.toml flow`` on commit 97472b6 are listed in the table below, all
from the routed and extracted layout at the flow's library corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow and fast (ns)
     - 0.286 (slow)
   * - Worst hold slack, slow and fast (ns)
     - 0.026 (fast)
   * - Violations: routing DRC, unrouted nets, antenna nets
     - 0, 0, 0
   * - Pulse-width chain delay at the slow library, longer chain (ps)
     - 434.2
   * - Pulse-width chain delay at the fast library, shorter chain (ps)
     - 228.2
   * - Chain stages after routing
     - 30 of 30, each a BUFx12
   * - Standard-cell area (µm²) and cells, without fill and tap cells
     - 334.1, 2747
   * - Utilisation of the core
     - 39%
   * - Power with the flow's default activity (µW)
     - 272 (fast library)
   * - Flow bench CPU (min)
     - 11.8 (on a machine loaded with other runs; 8.0 alone on commit 32c7e3e)

The planted reference-period fault (``tests/faults/flow_ref_period.patch``)
was applied to an export of commit 32c7e3e and caught by
``python3 benches/flow_bench.py`` there, with a setup slack of -1.586 ns and
a hold slack of -0.096 ns in 9.4 CPU minutes. Both chains kept all their
stages under the fault.

The routed layout is shown below (``doc/plots/logic_layout.png``, drawn by
``make logic-layout`` from the GDS of the same run on commit 32c7e3e).

.. image:: plots/logic_layout.png
   :width: 320px

7 Corners
=========

The corners of the specification are listed in the table below. The blocks
and loop benches ran at all three in the sign-off run.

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

7.1 Crossings
-------------

The crossings of the ranges that the three corners do not reach (slow and
cold, fast and hot at low supply, and passives against transistors) ran
outside CI through ``make crossings CROSSING_BENCHES="blocks trim"``, which
records each run under build/wires. The tables below are generated from
those runs by ``benches/wire_table.py --benches blocks,trim --documents
crossings``. The blocks bench ran on commits b7d08f4 (ff), a18b20b (ss with
the passives at 0.8) and bdbadbe (ss, 0.665 V and -40 °C), and the trim bench
on commit c0c2c54. Their circuits are those of the
design, and the logic's count ranges are those drawn over the corners and
these crossings (doc/notes/band-search-crossings.md).

With ss devices, both at 0.665 V and -40 °C and with the passives at 0.8,
the blocks bench met every row. At ff, 0.665 V and 125 °C the model's cold start at N = 12 ended in
the gain fault, and at ff with the passives at 1.2 the highest bandwidth
missed 15 MHz and the noise budget stopped. The trim bench met its rows at
three crossings and missed them with the passives at 1.2. Each miss stands
on the pending list and in rows 61 and 62 of doc/design_review.rst. The
ring and pump rows come from the schematic, and the loop rows from the model
fitted at the crossing.

At 0.735 V and 125 °C the loop does not lock at every ratio. With fast
devices (passives at 0.8) the calibration ends in the gain fault at N = 12,
14 and 16, so the loop does not lock at 3.0, 3.5 or 4.0 GHz, the product
rate among them, and it locks only at N = 18. With typical devices it fails
at N = 12. The band overlap fails with both. The runs and their figures are
listed in the table below.

.. list-table::
   :header-rows: 1

   * - Devices
     - band_overlap_pct
     - N = 12
     - N = 14
     - N = 16
     - N = 18
   * - ff
     - -7.16
     - gain fault, band 1, 31 counts
     - gain fault, band 4, 36 counts
     - gain fault, band 7, 37 counts; trim bench 38 counts
     - locks on band 11, 48 counts
   * - tt
     - 10.74
     - gain fault, band 3, 38 counts
     - locks on band 7, 52 counts
     - locks on band 11, 62 counts
     - locks on band 16, 70 counts

The counts are the gain between the two forced control voltages over 1024
reference cycles, against the logic's least of 46. The overlap is the
schematic figure of the blocks runs blocks-ff-hot-high and blocks-tt-hot-high
(``make crossings CROSSINGS="ff-hot-high tt-hot-high"`` on commit e17a8b9),
which stop at the first ratio that fails. The cold start at each ratio is
the model, the real logic around the parameters that those runs fitted
from their schematic runs (``model/run_model.py calibrate --ratio N
--params`` on each run's model_params.json). The trim bench figure is the
schematic run trim-ff-hot-high on the same commit. These runs are not in the
crossing tables that follow. The attempts at a ring that tunes there are in
doc/notes/vco-tuning-hot-high.md, and both crossings stand on the pending
list.

.. include:: crossings.rst
   :start-line: 6

8 Wire loads
============

No analog block is drawn, so the margins are stated at the floorplan
estimate of the wire loads (cwire of 0.15 fF per local net and per
micrometre of route) and at twice that. The blocks and gate benches were
run at 0.15 and 0.30 fF at tt, ss and ff outside CI, with ``make wires
CORNER=C CWIRE=X WIRE_BENCHES=B`` for each corner, load and bench, on
commit 78945e5 except the blocks run at ff and 0.30 fF, which was made on
commit ff973ea. The tables below are generated from those twelve runs by
``benches/wire_table.py --benches blocks,gate --documents wires``. The ring,
pump and gate rows are schematic figures. The bandwidth, phase margin,
jitter and relock rows come from the model that each run fits to its own
schematic runs of the pump and the ring.

Every row of both benches is met at twice the loads at every corner. Both
ends of the range fall by 0.03 to 0.10 GHz, and the top of the range at ss
keeps 0.89 GHz of margin. At tt and ss the bandwidth moves by less than
0.12 MHz and the phase margin by less than 0.04 deg, and the jitter falls
by 0.12 ps at tt and by 0.18 ps at ss. At ff the least bandwidth falls from
9.00 to 8.09 MHz and the phase margin from 54.8 to 53.6 deg, because the
band and trim that the model's cold start picks move with the ring. At
every corner the shortest gate pulse moves by 1.7 ps or less, to 119.8 ps
at ss.

The first blocks run at ff and 0.30 fF, on commit 78945e5, stopped in the
ring's noise runs, where the KLU solver found no operating point for bias
point 3 of the capacitance deck (``ring_cap0``), so it printed no jitter.
The same deck under the Sparse solver reached all 32 operating points, so
the bench now makes a capacitance run again under Sparse where KLU stops
(design review row 75). The rerun on commit ff973ea did so for
``ring_cap0`` and met every row.

The trim bench was not run at twice the loads, and its rows are the N = 16
part of the blocks bench's bandwidth and margin rows. The loop under the
logic at twice the loads is listed after the generated tables. The flow's
rows are layout figures of the logic with the flow's own wire estimates,
which cwire does not touch.

.. include:: wire_loads.rst
   :start-line: 6

The loop under the logic has not been run at twice the wire loads on the
present design. The table below still holds the older runs of ``make wires
CORNER=C WIRE_BENCHES=loop`` on commit ce60cf2, whose circuits, benches,
model and logic are those of ce81ffc, against the sign-off run of commit
ce81ffc at the normal loads. Those circuits predate the present pump
reference, loop filter, ring, bias and junction areas, so the table does
not describe the present design. All its figures are schematic, on the
worst pump seed of each run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1x
     - tt 2x
     - ss 1x
     - ss 2x
     - ff 1x
     - ff 2x
   * - Band, trim code
     - 12, 13
     - 14, 11
     - 12, 17
     - 15, 15
     - 15, 19
     - 15, 17
   * - Ring's offset at the force level from the band's curve (MHz), start gain (cycles)
     - 2.08, 22
     - 14.94, 24
     - -16.73, 24
     - -5.25, 23
     - 57.84, 7
     - -62.24, 0
   * - Lock declared by the logic (ns)
     - 162.0
     - 206.3
     - 217.7
     - 162.1
     - 237.8
     - 277.5
   * - lock_error_ps
     - 13.45
     - not printed
     - 8.83
     - 8.89
     - 5.87
     - not printed
   * - spur_dbc
     - -79.5
     - not printed
     - -73.8
     - -80.6
     - -60.7
     - not printed
   * - Outcome
     - met
     - failed, slope check
     - met
     - lock met, model_error_pct 68.4
     - met
     - failed, settled inside the window

At 2x the tt run chose band 14 and trim code 11 and started 15 MHz off with
the start gain at the top of its range. The ss run locked within 8.89 ps
but its model comparison gave 68.4%. The logic declared lock at 206.3 ns,
but the phase error was still moving in the lock window and its slope would
carry it 90.4 ps within 200 reference cycles. The ff run started 62 MHz
off with a gain of 0 and settled 316 ns after the release, inside the last
20 reference cycles. Both are failures of the loop to settle within the
shortened run, which is cut to the settling that the 1x start needs (section
6.3). They stand on the pending list as wire_load_2x.

9 Verification and run time
===========================

9.1 Sign-off run in CI
----------------------

``.ci/run`` on a clean clone of commit dd5b40d, with an empty HOME and the
locked limits beside it, ran ``signoff run -j 2 signoff/pll.toml``, two
benches at a time, and ended SIGNOFF OPEN pll (not signed off): 2 passed;
open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals.
Its groups were as printed below.

::

   N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the PLL is judged by its own transistor benches and its loop model, which hold no Liberty timing
   N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the PLL is judged by its own transistor benches and its loop model, which hold no Liberty timing
   N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the PLL is judged by its own transistor benches and its loop model, which hold no Liberty timing
   N/A   rebuilt      no [[rebuilt]] view is listed
   N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the PLL is judged by its own transistor benches and its loop model, which hold no Liberty timing
   PASS  lock         2 of 2 items passed, 0 s
   OPEN  spec         21 of 22 items passed, 3667 s
   N/A   goals        no [[goal]] has a bound
   PASS  faults       4 of 4 items passed, 516 s

The one open item is model_agreement (49.4% at ss, 19.1% at tt and 20.2% at
ff), which stands on the pending list. The stretch rows jitter_stretch
(2.93 ps at ss) and spur_stretch (-58.9 dBc at ff) are met. The four planted
faults were each caught by the row named for them, as listed in the table
below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Figure under the fault
   * - ``tests/faults/logic_sticky_hold.patch``
     - the hold raised by a missing reference edge in lock is never cleared
     - logic_bench
     - 1 failure
   * - ``tests/faults/cp_rset_half.patch``
     - the pump's set resistor at half its value
     - trim_bandwidth_high
     - bandwidth_max 20.02 to 25.46 MHz, 25.46 MHz at ff
   * - ``tests/faults/gate_latch_phase.patch``
     - the clock gate's latch transparent on the wrong clock phase
     - gate_pulse
     - shortest pulse 13.66 to 61.91 ps, 13.66 ps at ss
   * - ``tests/faults/flow_ref_period.patch``
     - the reference period written in ns into the flow's ps constraints
     - setup_slack
     - setup slack -1.424 ns

The whole ``.ci/run`` on a clean clone of commit d896233 took 72.0 min of
wall time (4320 s) and 157.5 min of CPU time (155.8 min user and 1.7 min
system of its children, from the shell's ``times`` at its end) on eight
cores with two benches at a time. That is 7.5 minutes over the 150 minutes
that keep CI inside two hours on a two-core machine, and the figure stands
on the pending list as ci_cpu_time. The CPU time of each bench, from its
own ``bench_cpu_min``, is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Total (min)
   * - blocks
     - 14.16
     - 12.76
     - 21.17
     - 48.09
   * - loop
     - 26.52
     - 16.23
     - 27.29
     - 70.04
   * - trim
     - 1.01
     - 0.76
     - 1.36
     - 3.13
   * - gate
     - 2.76
     - 2.70
     - 2.19
     - 7.65
   * - flow (no corner)
     - 11.15
     -
     -
     - 11.15
   * - trim under the pump fault
     - 0.84
     - 0.65
     - 1.08
     - 2.57
   * - gate under the latch fault
     - 1.70
     - 1.71
     - 1.70
     - 5.11
   * - flow under the period fault
     - 7.97
     -
     -
     - 7.97

The rest, about 1.8 minutes, went to the packages, the Python environment,
the elaboration, the lint, the tests and the logic bench. The loop bench no
longer fits the model for its start (doc/notes/loop-start-cost.md), and at
ff it took 27.29 CPU minutes against 31.44 in the run of commit dd5b40d,
of which its loop run took 25.8 (290.0 ns at 5.34 s a ns), within the 30
minutes a corner allowed to one loop run. At tt the loop run took 24.9
minutes (374.7 ns at 3.98 s a ns) against 20.5 minutes (3.29 s a ns) for
the same run of the same deck in the run of commit dd5b40d, so the
simulator took about a fifth more CPU time a step on this machine. The same
benches moved in both directions between the spec and the fault groups of
this run (the gate bench took 7.65 minutes in the spec group and 5.11 under
its fault), so the figures of each bench carry a spread of that order.

The later ``.ci/run`` on a clean clone of commit deecba7, with an empty
HOME, took 77.8 min of wall time and 170.4 min of CPU time (167.9 min user
and 2.5 min system of its children) on eight cores beside other runs, and
ended SIGNOFF FAIL pll. Its spec group passed 21 of 24 items, and lock,
spur and model_agreement gave no value at ss, because the loop bench there
found 17 of the 18 phase errors that its comparison takes after the step.
The run now goes one reference cycle further (commit 68ef4d3), and ``make
loop CORNER=ss`` on that commit met every row of the loop bench (section
6.3). The four faults were caught in 499 s. The CPU time of each bench,
from its own ``bench_cpu_min``, is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - blocks
     - 14.19
     - 12.46
     - 20.70
   * - loop
     - 27.34
     - not printed (21.88 alone on 68ef4d3)
     - 30.96
   * - trim
     - 1.15
     - 0.72
     - 1.21
   * - gate
     - 2.35
     - 2.23
     - 2.23
   * - flow (no corner), and under its fault
     - 10.75, 8.68
     -
     -
   * - trim under the pump fault
     - 0.89
     - 0.73
     - 1.30
   * - gate under the latch fault
     - 1.93
     - 2.17
     - 2.14

The latest ``.ci/run``, on a clean clone of commit 1d36c7b with an empty
HOME and the locked limits beside it, ran four benches at a time
(SIGNOFF_JOBS=4) on eight cores to shorten its wall time, and ended SIGNOFF
PASS pll: 3 passed; not applicable: logic, liberty, arcs, reference,
rebuilt, goals. Its spec group passed 24 of 24 items in 5185 s and its
faults group 4 of 4 in 671 s. It took 99.6 min of wall time and 356.6 min of
CPU time (352.6 min user and 4.1 min system of its children). Its loop
figures other than CPU time equal those of the whole form in section 6.3 to
the digits printed there, but the machine was slower. The loop deck ran 8.80 CPU s a simulated
ns at tt against 3.98 in the run of commit d896233, and each loop run took
more than the 30 CPU minutes allowed to one loop run a corner. The CPU time
of each bench, from its own ``bench_cpu_min``, is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - blocks
     - 32.08
     - 31.11
     - 43.19
   * - loop, and its loop run
     - 52.96, 48.81
     - 47.94, 45.26
     - 62.41, 58.14
   * - trim
     - 1.94
     - 1.40
     - 3.80
   * - gate
     - 4.47
     - 4.58
     - 4.42
   * - flow (no corner), and under its fault
     - 25.51, 18.01
     -
     -
   * - trim under the pump fault
     - 2.04, 2.51 and 1.29 over the three corners
     -
     -
   * - gate under the latch fault
     - 4.23, 3.84 and 3.64 over the three corners
     -
     -

The latest ``.ci/run``, on a clean clone of commit 60498c6 with an empty
HOME and the locked limits beside it, ran the loop bench in the split form
of section 6.3 and four benches at a time (SIGNOFF_JOBS=4) on eight cores,
and ended SIGNOFF PASS pll: 3 passed; not applicable: logic, liberty, arcs,
reference, rebuilt, goals. Its spec group passed 24 of 24 items in 2744 s
and its faults group 4 of 4 in 721 s. It took 59.8 min of wall time and
228.1 min of CPU time (224.6 min user and 3.5 min system of its children),
still over the 150 minutes that keep CI inside two hours on two cores, so
ci_cpu_time stays on the pending list. An earlier run of commit 1294661
with two benches at a time was stopped after its loop bench failed at ss,
where the cycles run was still aimed from the ring's first divider period
(section 6.3). Its
blocks bench took 23.48, 22.87 and 32.30 CPU min and its loop bench 19.35
min at tt, so four benches at a time add about a fifth to the CPU time of
a bench. The CPU time of each bench of the run of commit 60498c6, from its
own ``bench_cpu_min``, is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - blocks
     - 29.17
     - 26.63
     - 38.21
   * - loop (settling run, cycles run)
     - 22.33 (6.74, 11.46)
     - 18.88 (6.80, 9.15)
     - 23.95 (7.10, 12.82)
   * - trim
     - 1.90
     - 1.67
     - 2.25
   * - gate
     - 1.56
     - 1.87
     - 2.09
   * - flow (no corner), and under its fault
     - 21.72, 19.16
     -
     -
   * - trim under the pump fault
     - 2.05
     - 1.68
     - 1.81
   * - gate under the latch fault
     - 2.27
     - 1.88
     - 2.02

9.2 Release run
---------------

``signoff run signoff/pll.toml --release`` was run once, on a clean clone of
commit aee26ad (the circuits, benches, logic and flow of 039fddb) with the
locked limits beside it, with the command's default core count. It took 35
min of wall time and 137.1 min of CPU time, and its last line was:

::

   SIGNOFF FAIL pll (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Its groups were those of section 9.1 and its figures the same to the last
printed digit, except that the spec group failed instead of standing open,
because the release bars accept no pending item: model_agreement failed at
199.8% (tt), and jitter_stretch was printed as a missed stretch row (4.74 ps
at ss). The four faults were caught again, in 295 s. Only a last line of
SIGNOFF PASS is signed off, so this release is not.

9.3 Runs outside CI
-------------------

The runs made outside CI on the present circuits are listed in the table
below, failures too. Each names its command, its commit and where its
figures stand. The crossing and wire-load runs of the blocks and gate
benches are listed one by one, with their CPU time, in doc/crossings.rst
and doc/wire_loads.rst (sections 7.1 and 8).

.. list-table::
   :header-rows: 1

   * - Runs
     - Command and commit
     - Result
     - Source
     - Figures in
   * - Split form of the loop bench, tt and ff, while it was built (9 runs)
     - ``python3 benches/pll_bench.py loop --corner C`` and plain runs of
       its settling deck, on the working tree after f571e84
     - the failures and fixes of doc/notes/loop-split-form.md; 6 ps
       completed at tt and ff, 8 ps stopped at ff
     - schematic, behavioural ring in the settling run
     - doc/notes/loop-split-form.md
   * - Blocks bench at 0.15 and 0.30 fF, tt, ss and ff (6 runs)
     - ``make wires CORNER=C WIRE_BENCHES=blocks``, CWIRE 0.15e-15 and
       0.3e-15, on 78945e5, and ff at 0.3e-15 again on ff973ea
     - every row met at both loads; the first ff run at 0.30 fF stopped
       under KLU in the ring's capacitance runs (design review row 75)
     - schematic and model
     - section 8, doc/wire_loads.rst
   * - Gate bench at 0.15 and 0.30 fF, tt, ss and ff (6 runs)
     - ``make wires CORNER=C WIRE_BENCHES=gate``, 78945e5
     - all completed; gate_pulse met, least 119.8 ps (ss, 0.30 fF)
     - schematic
     - section 8, doc/wire_loads.rst
   * - Loop under the logic at 0.30 fF, tt, ss and ff (3 runs)
     - ``make wires CORNER=C WIRE_BENCHES=loop``, ce60cf2
     - tt failed (slope check); ss completed, lock_error 8.89 ps, model
       error 68.4%; ff failed (settled inside the lock window)
     - schematic, mismatched
     - section 8; pending as wire_load_2x
   * - Blocks bench at the four crossings (4 runs)
     - ``make crossings``, b7d08f4 (ff), a18b20b and bdbadbe (ss)
     - ss-cold and ss-passives-low completed with every row met; ff-hot-low
       failed (cold start at N = 12 in the gain fault); ff-passives-high
       failed (bandwidth_high 17.19 MHz missed, noise budget stopped)
     - schematic and model
     - section 7.1, doc/crossings.rst; pending as crossing_ff_hot_low and
       crossing_ff_passives_high
   * - Trim bench at the four crossings (4 runs)
     - ``make crossings CROSSING_BENCHES=trim``, c0c2c54
     - three met every row; ff-passives-high missed bandwidth_low (2.36
       MHz), bandwidth_high (15.74 MHz) and the margin (48.2 deg)
     - model from the schematic's pump and ring runs
     - section 7.1, doc/crossings.rst; pending as crossing_ff_passives_high
   * - Blocks and trim benches at 0.735 V and 125 °C, and the model's cold
       start at each ratio (3 runs and 8 cold starts)
     - ``make crossings CROSSINGS="ff-hot-high tt-hot-high"``, the same
       with ``CROSSINGS=ff-hot-high CROSSING_BENCHES=trim``, and
       ``model/run_model.py calibrate --ratio N`` on each blocks run's
       model_params.json, e17a8b9
     - both blocks runs stopped at the cold start at N = 12 (13.7 and 10.3
       CPU min, ff and tt), and the trim bench at ff on too little gain
       (3.1 CPU min); the cold start at each ratio is in the table of
       section 7.1
     - schematic, and model from the schematic runs
     - section 7.1; pending as crossing_ff_hot_high and crossing_tt_hot_high
   * - Gate bench at the four crossings (4 runs)
     - ``make crossings CROSSING_BENCHES=gate``, 46e3001
     - all completed; gate_pulse met, least 120.5 ps (ss-passives-low)
     - schematic
     - not in the present doc/crossings.rst, which was generated from the
       blocks and trim runs alone
   * - Free-running ring with seeded noise currents, tt (1 run)
     - ``make jitter-check``, a4e1f8b
     - completed; accumulated jitter against the ISF estimate, ratio of
       variances 1.048 ± 0.113, of rms jitter 1.024
     - schematic
     - section 6.4, doc/notes/ring-jitter-cross-check.md
   * - Pump mismatch seeds 1 to 10 on the redrawn pump, tt, ss and ff
     - ``BENCH_WORKERS=1 make blocks CORNER=C`` and ``benches/mismatch.py
       trim --code CODE``, 65faf0c
     - completed; worst -8.4, 7.2 and -9.6% at codes 4 to 7, at most 4.5%
       at each corner's trim code; the first attempt's ff run (5713cd0)
       stopped in its mismatch runs under KLU
     - schematic
     - section 6.5, doc/notes/pump-matching-second-attempt.md; pending as
       pump_mismatch_seeds
   * - Pump mismatch by device group and two replica variants, tt and ff
     - ``benches/decks/cp.sp`` with the offsets of ``benches/mismatch.py``,
       e919b10
     - completed; the 16-unit replica gave 10.8% at codes 12 and 13, and a
       32-unit replica found no DC solution at ff for seed 8
     - schematic
     - doc/notes/pump-matching-attempt.md
   * - Trim bench, tt, ss and ff, and under the planted pump fault
     - ``make trim CORNER=C``, 4a27240, and the fault on a copy of it
     - completed; clean rows met; under the fault bandwidth_max 18.15 MHz
       at tt and 21.52 MHz at ff (caught), 12.11 MHz at ss
     - model from schematic runs
     - section 6.6, doc/notes/trim-bench.md
   * - Gate bench under the planted latch fault, tt, ss and ff
     - ``signoff sim signoff/pll.toml gate --corner C`` on a patched copy of
       af55931
     - completed; gate_pulse missed at every corner, runts of about 45 and
       78 ps at tt
     - schematic
     - doc/notes/clock_gate-bench.md
   * - Flow bring-up, five floorplans
     - ORFS Makefile with floorplan variables, before a8c6458
     - all routed; routing CPU 299 to 393 s
     - layout
     - doc/notes/flow-bring-up.md
   * - Flow under the planted reference-period fault (2 runs)
     - ``benches/flow_bench.py`` on patched copies of a8c6458 and 5857efe
     - completed; setup_slack -1.435 and -1.411 ns (caught), hold_slack
       -0.110 and -0.104 ns
     - layout
     - doc/notes/flow-bring-up.md

The model's speed is a benchmark, not a test. A cold start at N = 16 in the
logic bench took 4 to 6 ms of CPU per simulated microsecond, and
the Verilator build of the model about 15 s.

10 Limitations
==============

The reference is taken as noiseless. ngspice has no periodic noise analysis
and its devices are silent in transient, so the jitter row and the phase
noise are estimates from the ring's impulse sensitivity, the .noise runs of
the ring, pump, filter and a PFD gate, and the loop model at the trimmed
code (section 6.4). No figure here is the jitter of a noiseless transient.
The spur figures come from noiseless transients of the loop under the logic,
with the worst pump seed's offsets on cp and pfd. The measured fine range of
each band over 0.20 to 0.45 V is ±4.1% to ±12.9% over the bands and
corners, below the plan's ±8% on the low bands, while the overlap of
adjacent bands stays at 43% or more. The lock detector's pulse-width chain
delays 228.2 ps at the flow's fast library and 434.2 ps at its slow library
(section 6.8), inside the 200 to 450 ps window. The flow's timing corners are
the platform's libraries, not the specification's corners. The trim rows
hold N = 16 alone, and the blocks bench's rows hold every ratio. The loop under the logic is
built with a lock count of 24, runs until its own settling checks pass and
then takes a 100 ps reference step. It has not been run at twice the wire
loads since (section 8).
