# Ring noise bench bring-up

These faults were met while the ring-noise bench (`benches/ring_noise.py`) was brought up at tt, ss and ff.

## 1 Period from too few crossings

The first tt call stopped at once with "2 stage-0 rising crossings, needs 3". The run that places the kicks keeps 0.7 ns of data (2.8 cycles), and the period was taken from the stage-0 rising crossings alone. The period guess is now the median spacing over all eight crossing kinds.

## 2 No spectrum from .noise

A first noise deck named the control source `Vtune` as the input of `.noise`. ngspice printed "Noise input source vtune has no AC value" and "no such vector onoise_spectrum" for every run. The deck now has its own input source `Vnin` with `AC 1`, which drives only a resistor. After a `noise` command the current plot is the integrated noise, so the control block selects the spectrum with `setplot previous` before it writes it.

## 3 Operating point of the held ring

Direct Newton from zero did not reach the operating point of the held ring within 400 iterations at tt, and the default sequence took 364 iterations an analysis, near 0.5 s. Source stepping alone (`gminsteps=0 noopiter`) took 63 at tt and was used first.

At ff and -40 C the first noise run of a bias point passed and every later one failed with "source stepping failed" and "Transient op failed, timestep too small", although the circuit had not changed. A `reset` before every analysis cured that for bias points 0 and 1, but bias point 2 then failed from a fresh circuit as well, after 36,000 iterations and 36 s of CPU. Gmin stepping (`noopiter` alone) reached the same point in 151 iterations. The deck then skipped direct Newton and used gmin stepping, and every analysis starts from a reset circuit. With 8 bias points that setting failed at other held voltages, and direct Newton is now cut at 20 iterations instead (doc/notes/ring-noise-operating-point.md).

## 4 Test tolerances

A check of the tests with planted changes to a copy of the bench found two that still passed: a kick pulse carrying 0.75 of its charge and a jitter prediction off by a factor of 2. `pytest.approx` keeps an absolute tolerance of 1e-12 unless `abs` is given, and every figure here (seconds, coulombs, A^2/Hz) lies far below it. Every comparison in `tests/test_ring_noise.py` now sets `abs=0`, and each of the 13 planted changes tried (sign and factor 2 of the ISF, pulse charge, noise-source size, jitter prediction, fit, charge swing, kick phase and the worst-case pick of the linearity check) fails at least one test.

## 5 Run end rounded by the control block

The first `make jitter-check` stopped after 19 minutes with "run stopped at 1.03715e-07 s before its end at 1.03715e-07 s". `ring_isf.sp` hands its stop time to `tran` through `$&t_stop`, which ngspice writes with six digits, so the run asked for 1.037154e-07 s ended at 1.03715e-07 s and missed the end check by 0.4 ps. The kick runs before it had passed only because their stop times happened to round within the check's tolerance. `ring_run` now rounds the stop time up to six digits before it writes the deck and checks the end against that value. The data of the failed run were read again with the same code, and they gave the figures that the repeated run recorded in doc/notes/ring-jitter-cross-check.md.
