# Divider search: a missing edge read as a failed run

The blocks bench at ss with cwire at 0.30 fF stopped with "divider.sp: Error: measure t_r5 when(WHEN) : out of interval" at the divider search's first probe, 16 GHz (doc/notes/wire-load-runs.md). The chain gave four div edges, 22.9, 22 and 22 input cycles apart, and no fifth before the end of the run.

## Cause

benches/decks/divider.sp found the div edges with `meas tran t_rN when v(div)=... rise=N` for N = 1 to 5 and counted the edges found. The deck treated a missing edge as a result, but ngspice prints an error line for every `meas` that finds no edge, and the log check of benches/measure.py takes every line that holds "error" as a failed run. A probe where the chain does not divide therefore ended the bench in place of reading "does not divide here". At 0.15 fF the chain divided at 16 GHz at every corner, so this path had not run.

## Fix

The deck no longer measures the edges. After the run has reached its end it prints the ratio, the input period, the reset release and the crossing level, and writes v(div) to div.dat. `blockdecks.divides` reads div.dat, finds the rising edges after reset with `measure.crossings`, and returns False when there are fewer than five or when a period is more than 0.25 cycles off the ratio. No `meas` can fail in the deck, so any error line in its log is still a failed run, as is a missing or garbled div.dat, a missing figure, or a run that stopped early. The deck no longer prints the div duty cycle, the div_mid share and the three supply currents, which no bench read. tests/test_blockdecks.py checks the edge reading against known waves, including the four edges of the ss probe, and runs the search through a stand-in for ngspice, in which missing edges move the bisection on and an error line still fails.

## Runs

The 16 GHz probe at ss with cwire at 0.30 fF was run again alone with the mended deck, with a header from benches/rundir.py for ss with cwire at 0.30 fF. It gave the same four edges as the failed run, at 3.292, 4.725, 6.100 and 7.475 ns, and read as "does not divide" with no error line. The blocks run made again through `make wires CORNER=ss WIRE_BENCHES=blocks` at commit 0e4e509 then went through the search, which ended at divider_max_ghz = 15.25 after seven probes (doc/notes/wire-load-runs.md).
