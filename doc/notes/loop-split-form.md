# Split form of the loop bench

## Why

In the sign-off run of commit 1d36c7b the whole transistor loop took 48.8, 45.3 and 58.1 CPU minutes at tt, ss and ff (8.80 CPU s a simulated ns at tt), over the 30 minutes that one loop run may take, and CI could not finish inside two hours. The loop bench in CI now runs the specification's two runs: a settling run under the logic with the ring, buffers, dividers and clock gate behavioural, and ten reference cycles of the whole top on transistors. All runs below are `python3 benches/pll_bench.py loop --corner C` on the working tree after commit f571e84, schematic, worst pump seed 4 at tt.

## Failures on the way

| Run | What failed | Cause | Fix |
|---|---|---|---|
| settling run, dividers in Verilog | ngspice ended with a segmentation fault | two d_cosim instances in one circuit crash ngspice 45, even two copies of one library | the prescaler and counter are a d_state table (`benches/settling.py`) |
| settling run at tt, 4 ps | first error -99 ps against 27 ps aimed at, static offset +10 ps, model_error_pct 20.7 | d_osc runs free, so the gated clock gave a partial first cycle after ring_reset fell and the first divider period was 15.5 ring cycles | ring_reset's release is taken on a falling edge of the oscillator, so the ring restarts on a whole cycle; the same run then gave 16.6 ps, 0.81 ps of lock error and 7.48% |
| settling run at tt, 4 ps | spur_dbc -62.4 dBc against -81.9 dBc of the whole loop | d_osc places its edges on the simulator's time points to about 0.2 ps, which sets a floor near -62 dBc | settling_spur_dbc comes from the edges of a ring that follows the curve at the run's vctrl, integrated on a 0.5 ps grid |
| settling run at 20, 10 and 8 ps | time step too small at 49.4 ns (20 ps, tt), 65.3 ns (10 ps, tt) and 107 ns (8 ps, ff) | d_osc with a moving input at large steps, first once the pump moved vctrl | 6 ps, which ran the plain deck for 350 ns at tt and ff and completed the bench at both |
| cycles run from an operating point | the operating point of the whole top did not converge | the ring and the TSPC dividers | the run starts with uic |
| cycles run at ss in a `.ci/run` of commit 1294661, stopped after it | first error 93.5 ps against the 50 ps aimed at, so the bench failed; every other check passed (ring gain 1.04 of the curve's, error 21.4 ps at the tenth cycle) | the aim came from the first divider period after the ring's reset, which still held the ring's start and read the ring 1.17% off its curve | the aim comes from the second divider period |
| cycles run with uic from 1 ns | the first pump pulse put -11.2 mV on vctrl against 1.4 mV for its width, and the error ran to -454 ps in ten cycles | the pump's bias comes up from zero in about 40 ns (a uic run of the PFD and pump alone reached 97% of its final level at 39 ns), and .ic values on its nodes did not hold | the ring stays in reset and the pump on hold until 44 ns |

## Result at tt

With the 6 ps settling run and the 44 ns start of the cycles run, the figures were as listed in the table below. The cycles run was made alone from the 4 ps settling run's vctrl.

| Figure | Settling run | Cycles run |
|---|---|---|
| lock_error_ps | 1.29 | |
| static_offset_ps | -1.25 | |
| model_error_pct | 7.86 | |
| settling_spur_dbc, cycles_spur_dbc | -90.3 | -51.2 |
| first error aimed at 50 ps | | 57.4 ps |
| error at the tenth cycle | | 7.5 ps |
| ring offset from the curve | | 0.18% |
| ring gain in the loop against the curve's | | 1.09 |
| power_mw | | 2.00 |
| CPU time of the run | 6.1 min | 8.9 min |

The whole loop of commit deecba7 gave 8.65 ps of lock error and -8.22 ps of static offset at tt. The gap stands on the pending list as loop_split_offset.
