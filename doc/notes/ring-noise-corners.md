# Ring impulse sensitivity and noise at tt, ss and ff

## 1 Method

`benches/ring_noise.py` measures the ring at one band and control voltage, with the bias block, the four ring buffers and their 4 um routes as in the top. All figures come from schematic simulation.

The impulse sensitivity (ISF) of every ring node comes from 164 charge kicks in one transient run of `ring_isf.sp`. Each node takes 20 kicks of 100 aC (a 1.5 ps trapezoid of current) at the phases k/20 after the stage-0 differential rising crossing, and ph0p takes 4 more of 200 aC at phases 0, 0.25, 0.5 and 0.75 for the linearity check. The nodes are kicked one after the other, each kick at least 1.8 cycles after the last and then at its phase, which puts a node's kicks 2.05 cycles apart. The time step is at most a 150th of the period, with trapezoidal integration. A least-squares fit of every crossing of the four differential outputs gives the unkicked grid and the phase level after each kick, read from 1.5 cycles after it to the next kick, and the ISF is

    gamma = 2 pi * (phase advance in cycles) * q_max / q_kick

where a kick that moves the edges earlier has a positive ISF.

The node charge q_max is the node's charge swing: the integral of its capacitance over its voltage swing in the first unkicked cycle. The capacitance is read by an AC run at 1 GHz at each of 8 bias points, with the node driven and every other ring node held (`ring_noise.sp`), and taken as piecewise linear in the node voltage. q_max scales the ISF only and cancels out of the phase noise.

The noise sources come from `.noise` runs (sparse solver) at the same 8 bias points, spread evenly over the unkicked cycle. All eight ring nodes are held by ideal sources at their voltages of that instant, and the short-circuit noise current into each node is fitted as white + K/f over 1 kHz to 100 MHz. The bench fails if a fit misses its spectrum by more than 10%, or if any noise generator gives a NaN or negative contribution at a bias point. vctrl and vbn are held by ideal sources in these runs, so the filter, pump and bias-generator noise is left to the noise budget. The buffers' own noise is included. The core power is the mean power of the ring's own supply over the first unkicked cycle.

The step and the number of bias points were chosen by their effect on the jitter figure, which is given in doc/notes/ring-noise-cost.md together with the CPU time of each part.

## 2 Operating points

The band and control voltage at each corner are the lock point of the model's cold start at N = 16, as the blocks bench hands it to the noise budget. The table below lists them with the ring's frequency and core power.

| corner | band | vctrl (V) | f_osc (GHz) | core power (mW) |
|--------|------|-----------|-------------|-----------------|
| tt     | 12   | 0.3506    | 4.0012      | 0.811           |
| ss     | 12   | 0.3264    | 4.0036      | 0.592           |
| ff     | 15   | 0.3951    | 4.0067      | 1.078           |

## 3 Results

The table below gives the range over the eight nodes of each figure. The white level and K are the means over the 8 bias points, and the ISF figures are those of the 20 samples of each node.

| corner | q_max (fC)    | C (fF)      | swing (mV) | gamma_rms     | gamma_dc          | white (A^2/Hz)      | K (A^2)             |
|--------|---------------|-------------|------------|---------------|-------------------|---------------------|---------------------|
| tt     | 14.79 - 14.84 | 32.9 - 33.0 | 450 - 451  | 0.583 - 0.599 | +0.049 - +0.053   | 1.456 - 1.457e-22   | 7.17e-17            |
| ss     | 11.15 - 11.19 | 28.4 - 28.5 | 392 - 393  | 0.567 - 0.578 | +0.066 - +0.068   | 1.029 - 1.031e-22   | 4.19 - 4.20e-17     |
| ff     | 18.71 - 18.77 | 38.8 - 38.9 | 482 - 483  | 0.610 - 0.632 | +0.010 - +0.017   | 1.957 - 1.960e-22   | 1.01e-16            |

C is q_max over the swing. The ff figures belong to band 15, where the earlier runs of this note used band 14 at 0.3306 V.

The checks of the runs are listed in the next table. The linearity is the largest difference of the 200 aC kicks from the 100 aC kicks at the same phase, as a share of the largest sensitivity. The scatter is the largest distance of a settled crossing from its fitted level.

| corner | linearity | scatter (fs) | ring noise CPU (s) |
|--------|-----------|--------------|--------------------|
| tt     | 0.29%     | 1.44         | 273                |
| ss     | 0.30%     | 0.90         | 283                |
| ff     | 0.28%     | 2.30         | 299                |

## 4 Symmetry

The four stages map onto each other by rotation, and the n side is the p side half a cycle later, apart from the reset devices that load only the n nodes. In the runs of the earlier method at tt, every node's ISF equalled that of ph0p moved by its stage and side within 0.2 to 0.7% rms of the peak. The bench does not use this, and every node takes its own kicks.

## 5 Open points

At ff the mean of the ISF grew by about 6% when the shifts were read from 1.75 instead of 1.5 cycles after each kick (doc/notes/ring-isf-settling.md, band 14). The mean only sets the flicker up-conversion. In the runs of the earlier method the ring's phase noise turned from 1/f^2 to 1/f^3 near 30 Hz at tt, 0.8 kHz at ss and 8 kHz at ff, all below the 10 kHz where the jitter integral starts. This was not checked again at the present lock points.

The noise currents into the p and n nodes of a stage share the tail device's noise and are partly correlated. The noise model takes the nodes as uncorrelated.

## 6 Runs

The figures come from the blocks bench at each corner, run side by side with one worker each, and read from the ring-noise lines it prints:

    BENCH_WORKERS=1 make blocks CORNER=tt
    BENCH_WORKERS=1 make blocks CORNER=ss
    BENCH_WORKERS=1 make blocks CORNER=ff
