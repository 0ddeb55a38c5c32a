# Gate bench stopped on the bias operating point

## Failure

The sign-off run of commit f195b99 in CI gave no gate_pulse figure at tt:
"gate bench failed: bias operating point: bias_op.sp: ngspice exit code 1".
Because of that, the planted fault gate_latch_phase could catch nothing.

## Cause

Every run folder had come to carry bias.spice, which holds the bias's settled
vbn from an operating point of bias_op.sp, so that the decks starting from
zero need not wait out the vbn filter. The gate bench takes only the clock
gate's cell, so its netlist held no bias subcircuit, and the operating point
deck failed on the first folder.

## Fix

A corner writes bias.spice only where its bench takes the bias cell
(benches/bench_common.py, Corner.folder). A gate deck that includes the file
would stop on the missing file. tests/test_bench.py holds one case with the
bias and one without. `make gate CORNER=tt` then ran to its figures (1.87 CPU
minutes, commit 2999b99).
