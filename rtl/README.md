# Calibration and supervision logic

The logic runs from two clocks. The 250 MHz reference (`ref_clk`) clocks the
sequencer, the band search, the pump trim, the lock detector and the
registers. The divider's `div_mid` clocks the counting side of the frequency
counter, the edge counter of the lock detector and the loss-of-reference
detector. `rst_n` is asserted asynchronously and released through a
two-flop synchroniser in each domain. The top is `pll_ctrl.sv`, and each
module is one file in this folder.

## 1 Start-up sequence

After reset the bias is enabled and the ring held in reset for 3072
reference cycles (12.3 µs), which covers the vbn filter's settling to 1%
with its R and C at 1.2 (10.8 µs at ss, `doc/notes/bias-wait.md`). The band
search then releases the ring on band 0 with `force_mid` closed, waits 64
reference cycles for `vctrl` to settle, and counts `div_mid` over 128
reference cycles. The target is 128 counts at every divide ratio. A count
outside the band's expected range resets the ring and counts the same band
again, and the third such failure in a row raises `fault`. Otherwise the
search steps up one band at a time until the count reaches the target, and
keeps the nearer of the last two bands.

The pump trim then counts over 1024 reference cycles at `force_lo` (0.40 of
vdd) and at `force_hi` (0.60 of vdd), each after 64 cycles of settling. The
ring's gain is negative, so the gain in counts is count_lo minus count_hi.
A gain below 46 counts, where the code would stop at 31, or above 1500
counts raises `fault`. The trim code is round(1434 / gain) limited to 1..31,
which gives code 16 at 90 counts.

The lock point is extrapolated linearly from the two counts. When the count
extrapolated to 0.35 of vdd falls short of the target the band is too slow
and is moved one step up, when the count at 0.60 of vdd is still above the
target it is moved one step down, and the trim is calibrated again once. A
band that still does not reach, or a move beyond band 0 or band 31, raises
`fault` with cause reach. The reach is judged at 0.35 of vdd rather than
near the 0.20 V end of the window because the tuning curves flatten below
0.40 of vdd, so a line through the two counts overstates the frequency
there. On the typical fit and the four crossing runs the frequency at
0.20 V lies 0.27 to 1.6 counted gains above the count at 0.40 of vdd, and
the check at 0.35 of vdd takes 0.25.

The force level nearest the predicted lock point is closed for 64 cycles.
The release then opens the force switches and holds the ring and the
counter in reset for two cycles, and lets them go on a reference edge.
`hold` falls on that edge and `pfd_rst` half a cycle later, on the falling
edge, so the first comparison reaches the filter and not the pump's dump
node. The PFD is released late because the counter raises div about one
prescaler cycle after it leaves reset, and the PFD must meet the next
reference edge before that div edge. Lock is declared after 256 consecutive
clean reference cycles, and `gate_en` rises one cycle later.

The manual-mode bit is taken when the sequence starts. In manual mode the
search and the trim are skipped, and the loop is released from `force_mid`
on MANUAL_BAND and MANUAL_TRIM.

The steps of a cold start at ÷16 on the directed Verilator bench
(`tests/rtl/tb_smoke.sv`, an idealised ring of 2.3 + 0.115·band GHz with
-2.5 GHz/V, commit cdad4b0) took the times listed in the table below.

| Step | Reference cycles | Time |
|---|---|---|
| Bias wait, from the reset's release | 3078 | 12.31 µs |
| Band search, bands 0 to 15 (8 + 64 + 136, then 16 + 136 a band) | 2505 | 10.02 µs |
| Pump trim (2 × (64 + 1024 + 6), then the trim code) | 2212 | 8.85 µs |
| Prediction, preset and release | 69 | 0.28 µs |
| Acquisition, including 256 clean cycles | 256 | 1.02 µs |
| Reset release to lock | 8122 | 32.49 µs |

On the same bench the loss of reference raised `hold` 6.1 ns and `lor`
10.2 ns after the last edge, lock returned 1.11 µs after the reference did,
and a write of ÷12 locked on band 6 with trim 12 after 14.6 µs.

## 2 Supervision

A reference cycle is clean when the divider has made exactly one `div_mid`
edge in it and neither `up` nor `dn` was still high one chain delay after it
rose. Each pulse is sampled by a flop clocked from its own copy delayed in
`pulse_delay.sv`, and a wide pulse toggles that flop. The flow places the
chain between 200 ps at the fast corner and 450 ps at the slow one. The run
counter is nine bits wide, so the count of 256 does not truncate, and the
first unclean cycle clears `lock`.

A restart closes `gate_en` and starts again from the band search. It follows
a write of a valid divide ratio, a write of the restart bit, a write that
changes the manual-mode bit, a lock that is not found within 1000 reference
cycles (4 µs) of the release or of its loss, and eight cycle slips after a
loss of lock. The gate stays open while lock is lost, until lock returns or
the restart comes. Every restart and every fault keeps the ring running for
three reference cycles after `gate_en` falls, because the clock gate's
synchroniser is clocked by the ring, and only then raises `ring_reset`. The
divider's load bits are written at the next start, while the counter is
held.

The count of failed searches clears only after lock has held for 65536
reference cycles (262 µs), so a loop that locks briefly and slips again
still ends in `fault` after its third search. `fault` stays until a ratio
write, a mode change or a restart.

The loss-of-reference detector samples a flop toggled by every reference
edge on each `div_mid` edge. It is armed when lock is first declared, stays
armed through relock and is disarmed from the restart until the next lock.
While lock is declared, a sample without a toggle raises `hold`, and the next
toggle clears it. A second sample in a row without a toggle raises `lor`,
which holds the pump, closes `force_mid` and drops `gate_en` straight from
the divider domain. Band and trim do not change while `lor` is set. Once the
sequencer has seen four reference edges again, it releases `lor`, opens
`force_mid`, and releases the loop as after calibration, with `hold` low
before the PFD leaves reset.

## 3 Clock-domain crossings

The crossings are listed in the table below.

| Signal | From | To | Method |
|---|---|---|---|
| run flag of the counter | ref_clk | div_mid | two-flop synchroniser |
| busy flag of the counter | div_mid | ref_clk | two-flop synchroniser |
| divider count (12 bits) | div_mid | ref_clk | read only after the synchronised busy flag has fallen |
| edge count (3-bit Gray) | div_mid | ref_clk | two-flop synchroniser per bit |
| wide-pulse toggles | up, dn delayed | ref_clk | two-flop synchroniser |
| lock, recover | ref_clk | div_mid | two-flop synchroniser |
| reference toggle | ref_clk | div_mid | one flop, see below |
| lor | div_mid | ref_clk | two-flop synchroniser |
| lock output, read in STATUS | both | ref_clk | two-flop synchroniser |

The reference toggle is used a single flop after its source so that `hold`
rises on the first `div_mid` edge after a missing reference edge. In lock
each reference edge lies half a divider period from that sample. The counter
side is reset while `ring_reset` is high, and the loss-of-reference detector
while it is disarmed, so neither waits for a `div_mid` edge to clear.

## 4 Registers

The registers are written on `ref_clk` while `we` is high, and `rdata` is
decoded from `addr` without a clock. They are listed in the table below.
Unlisted addresses read 0.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | W | 0 | Restart from the band search (reads 0) |
| 0x0 | CONTROL | 1 | RW | 0 | Manual band and trim, taken when the sequence starts, and a write that changes it restarts the sequence |
| 0x1 | RATIO | 4:0 | RW | 16 | Divide ratio N, only 12, 14, 16 or 18 are taken, and a write restarts the sequence |
| 0x2 | MANUAL_BAND | 4:0 | RW | 0 | Band used in manual mode |
| 0x3 | MANUAL_TRIM | 4:0 | RW | 16 | Trim used in manual mode |
| 0x4 | STATUS | 0 | R | 0 | lock, through a synchroniser |
| 0x4 | STATUS | 1 | R | 0 | lor, through a synchroniser |
| 0x4 | STATUS | 2 | R | 0 | fault |
| 0x4 | STATUS | 3 | R, W1C | 0 | Error, set by a ratio write of another value |
| 0x4 | STATUS | 7:4 | R | 0 | Sequencer state |
| 0x5 | BAND | 4:0 | R | 0 | Band in use |
| 0x6 | TRIM | 4:0 | R | 16 | Trim in use |
| 0x7 | COUNT_LO_L | 7:0 | R | 0 | Count at force_lo, low byte |
| 0x8 | COUNT_LO_H | 3:0 | R | 0 | Count at force_lo, high bits |
| 0x9 | COUNT_HI_L | 7:0 | R | 0 | Count at force_hi, low byte |
| 0xA | COUNT_HI_H | 3:0 | R | 0 | Count at force_hi, high bits |
| 0xB | FAULT_CAUSE | 2:0 | R | 0 | 1 band count, 2 gain, 3 reach, 4 no lock |

The lock output combines the lock detector with `lor` from the divider's
domain, so STATUS reads it through a two-flop synchroniser on `ref_clk`. The
mode in use is the one taken at the last start. While it is manual, the band
and trim outputs follow MANUAL_BAND and MANUAL_TRIM at once, and a write of
the mode bit changes nothing until the restart that it causes has closed the
gate.

The sequencer states read in STATUS are listed in the table below.

| Code | State | Code | State |
|---|---|---|---|
| 0 | Bias wait | 7 | Acquisition |
| 1 | Start | 8 | Locked |
| 2 | Band search | 9 | Relock |
| 3 | Pump trim | 10 | Loss of reference |
| 4 | Lock-point prediction | 11 | Release after loss of reference |
| 5 | Preset | 12 | Restart |
| 6 | Release | 13 | Fault |

## 5 Band table

`band_limits.svh` is generated by `band_limits.py` from `band_table.txt`,
which holds one line per band with the lowest and highest frequency of the
wanted mode at `force_mid` over the ring tables. The count range of each
band is 128·f/(N·0.25 GHz) over that span, widened by 10%.

The ring tables in `ring_tables/` hold the frequency at 0.5·vdd of every
band, one table per corner from a `make blocks` run and one per crossing
from a `make crossings` run. They are listed in the table below with their
band-0 frequency (schematic).

| Table | Run | Band 0 |
|---|---|---|
| tt | `make blocks` at tt, 0.70 V | 2.245 GHz |
| ss | `make blocks` at ss, 0.665 V | 2.320 GHz |
| ff | `make blocks` at ff, 0.735 V | 2.268 GHz |
| ss-cold | blocks-ss-cold, ss at 0.665 V and -40 °C | 1.887 GHz |
| ff-hot-low | blocks-ff-hot-low, ff at 0.665 V and 125 °C | 2.936 GHz |
| ss-passives-low | blocks-ss-passives-low, ss with rscale and cscale at 0.8 | 2.832 GHz |
| ff-passives-high | blocks-ff-passives-high, ff with rscale and cscale at 1.2 | 1.763 GHz |

The tables span up to 1.79 to 1 at one band (band 3, from 1.878 GHz with
the passives at 1.2 to 3.360 GHz at ff, 0.665 V and 125 °C). The margin
covers what the tables do not hold, which is the error of the wire-load
estimate, ring mismatch and the settling of `vctrl` at `force_mid`. Doubling
every wire load moved the search at ff from band 14 to band 15, a step of
2.3%. The margin is also bounded by the spread, because a ring at half the
speed of the fastest table or at twice that of the slowest must stay
outside the ranges, and at band 3 that holds only up to 10.6%.

`band_limits.py header` fails unless every band's range at every ratio
excludes, by more than one count, the typical ring at 0.5 and 2 times its
speed and a count of 0. A count of 0 is what the model's unwanted mode
gives, because the fitted unwanted ratios are all 0 (the mode runs fall
back into the wanted mode, and the model takes a ratio of 0 as a ring that
makes no edge). The narrowest room is 31% for the half ring and 39% for the
double ring.

`make band-table` writes every ring table from the runs in build/, each
through a part file so that a missing run leaves the committed table in
place, and then regenerates `band_table.txt` and `band_limits.svh`. It needs
`make blocks` at tt, ss and ff and `make crossings` first.

## 6 Checks

`make lint` runs Verilator's lint with all warnings on the top and on every
module as a top of its own, then reads the synthesis view into Yosys and
synthesises it, which gave 2422 cells at commit cdad4b0. The delay chain of `pulse_delay.sv`
under `SYNTHESIS` instantiates four `HB4xp67_ASAP7_75t_R` hold buffers, so
Yosys reads the kit's INVBUF library as blackboxes first, and the flow must
keep the chain from being removed or resized. `make reset-test` compiles the
top with Icarus, runs 4 µs after reset with both clocks and the PFD pulses
running, reads every register, and prints `unknown_outputs = N`, the number
of output bits that were X or Z at any sample.

The directed bench is built and run with

```
verilator --binary --timing -Irtl -Mdir build/smoke --top-module tb_smoke tests/rtl/tb_smoke.sv rtl/*.sv -o tb_smoke
build/smoke/tb_smoke +case=NAME
```

Its cases are listed in the table below, and each ended with `smoke: PASS` at commit cdad4b0.

| Case | Run | Result |
|---|---|---|
| cold | Cold start at ÷16, 200 ns loss of reference, ratio write to ÷12, ratio 13 | Figures of section 1 |
| edge | One missing reference edge in lock | `hold` for 4.1 ns, lock lost and found again after 1.22 µs, no `lor` |
| restart | Restart bit written 5 µs into the band search, inside a count | Search started again, lock on band 15 |
| wrong | The ring starts twice in a mode 1.9 times too fast | Two retries on band 0, lock on band 15 |
| dead | Ring at half speed, below every band's range | `fault` with cause 1 14.9 µs after reset, 2.6 µs after the bias wait |
| pulse150 | PFD reset pulse widened to 150 ps | Lock as in the cold start |
| pulse250 | PFD reset pulse widened to 250 ps | Never locked, `fault` with cause 4 after three searches |
| pinned | Ring limited 0.5% below the target while the loop is closed | Never locked, `fault` with cause 4 after three searches (81.8 µs) |

The idealised ring and pump of this bench stand in for the real-number model,
whose logic bench (`make logic`, `benches/logic_bench.py`) carries the full
set of cases and builds the model twice, with the chain at 200 ps and at
450 ps.
