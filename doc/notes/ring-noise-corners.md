# Ring impulse sensitivity and noise at tt, ss and ff

## 1 Method

`benches/ring_noise.py` measures the ring at one band and control voltage, with the bias block, the four ring buffers and their 4 um routes as in the top. All figures come from schematic simulation.

The impulse sensitivity (ISF) of every ring node comes from 164 charge kicks in two transient runs of `ring_isf.sp`, one for ph0p to ph1n and one for ph2p to ph3n. Each node takes 20 kicks of 100 aC (a 1.5 ps trapezoid of current) at the phases k/20 after the stage-0 differential rising crossing, 2 cycles apart, and ph0p takes 4 more of 200 aC at phases 0, 0.25, 0.5 and 0.75 for the linearity check. The time step is at most a 200th of the period, with trapezoidal integration. A least-squares fit of every crossing of the four differential outputs gives the unkicked grid and the phase level after each kick, read from 1.5 to 2 cycles after it, and the ISF is

    gamma = 2 pi * (phase advance in cycles) * q_max / q_kick

where a kick that moves the edges earlier has a positive ISF.

The node charge q_max is the node's charge swing: the integral of its capacitance over its voltage swing in the first unkicked cycle. The capacitance is read by an AC run at 1 GHz at each of 12 bias points, with the node driven and every other ring node held (`ring_noise.sp`), and taken as piecewise linear in the node voltage.

The noise sources come from `.noise` runs (sparse solver) at 12 bias points spread over the same unkicked cycle. All eight ring nodes are held by ideal sources at their voltages of that instant, and the short-circuit noise current into each node is fitted as white + K/f over 1 kHz to 100 MHz. Every fit met its spectrum within 0.02%. At every bias point the contribution of every noise generator to one node was checked for NaN or negative values, and none was found. vctrl and vbn are held by ideal sources in these runs, so the filter, pump and bias-generator noise is left to the noise budget. The buffers' own noise is included. The core power is the mean power of the ring's own supply over the first unkicked cycle.

## 2 Operating points

The band and control voltage at each corner are the loop bench's preset point for 4.0 GHz (`ring.search_band` and `ring.tuning_curve`), as printed by its loop runs of the present ring.

| corner | band | vctrl (V) | f_osc (GHz) | core power (mW) |
|--------|------|-----------|-------------|-----------------|
| tt     | 12   | 0.3506    | 4.0014      | 0.811           |
| ss     | 12   | 0.3258    | 4.0053      | 0.592           |
| ff     | 14   | 0.3306    | 3.9996      | 1.133           |

## 3 Results

The table below gives the range over the eight nodes of each figure. The white level and K are the means over the 12 bias points, and the ISF figures are those of the 20 samples of each node.

| corner | q_max (fC)    | C (fF)      | swing (mV) | gamma_rms   | gamma_dc           | white (A^2/Hz)      | K (A^2)             |
|--------|---------------|-------------|------------|-------------|--------------------|---------------------|---------------------|
| tt     | 15.01 - 15.05 | 33.3 - 33.4 | 450 - 451  | 0.603 - 0.612 | +0.049 - +0.053  | 1.464 - 1.481e-22   | 7.19 - 7.27e-17     |
| ss     | 11.23 - 11.26 | 28.6 - 28.7 | 392 - 393  | 0.576 - 0.587 | +0.066 - +0.068  | 1.044 - 1.053e-22   | 4.22 - 4.24e-17     |
| ff     | 19.58 - 19.71 | 43.2 - 43.5 | 453 - 454  | 0.528 - 0.534 | -0.026 - -0.028  | 2.039 - 2.073e-22   | 9.10 - 9.24e-17     |

C is q_max over the swing. Within a cycle the white level of a node moves between about 2.5e-23 and 3.6e-22 A^2/Hz and its capacitance between 23 and 44 fF at tt.

The checks of the runs are listed in the next table. The linearity is the largest difference of the 200 aC kicks from the 100 aC kicks at the same phase, as a share of the largest sensitivity. The scatter is the largest distance of a settled crossing from its fitted level.

| corner | linearity | scatter (fs) | CPU (s) | wall (min) |
|--------|-----------|--------------|---------|------------|
| tt     | 0.47%     | 1.29         | 414     | 3.8        |
| ss     | 0.42%     | 1.05         | 382     | 3.4        |
| ff     | 0.31%     | 2.23         | 435     | 4.2        |

## 4 Cost

A call costs 6.4 to 7.3 minutes of CPU and 3.4 to 4.2 minutes of wall time on this machine, which ran other work beside it. At tt 8 s placed the kicks, 322 s went into the two kick runs and 84 s into the 12 bias points. This is more than twice the 3 minutes the CI budget aims at.

The kick runs set the cost, and the four stages give a way to cut it. Rotating the ring by one stage maps ph_k onto ph_k+1, and the n side is the p side half a cycle later, apart from the reset devices that load only the n nodes. At tt every node's ISF equals that of ph0p moved by its stage and side within 0.2 to 0.7% rms of the peak, where the move falls on the kick grid (ph0n, ph2p and ph2n). Kicking ph0p and ph0n alone and placing the other six by rotation would take about a quarter of the kick runs, near 3 CPU minutes a corner in all. That is not what runs now.

## 5 Open points

At ff the mean of the ISF still grows by about 6% when the shifts are read from 1.75 instead of 1.5 cycles after each kick (doc/notes/ring-isf-settling.md). The mean only sets the flicker up-conversion. With the ISF weighted by each node's noise over the cycle (the effective ISF), the ring's phase noise turns from 1/f^2 to 1/f^3 near 30 Hz at tt, 0.8 kHz at ss and 8 kHz at ff, all below the 10 kHz where the jitter integral starts.

The noise currents into the p and n nodes of a stage share the tail device's noise and are partly correlated. The noise model takes the nodes as uncorrelated.

## 6 Runs

    build/venv/bin/python benches/ring_noise.py run --corner tt --band 12 --vctrl 0.3506 --dir build/ringnoise/tt
    build/venv/bin/python benches/ring_noise.py run --corner ss --band 12 --vctrl 0.3258 --dir build/ringnoise/ss
    build/venv/bin/python benches/ring_noise.py run --corner ff --band 14 --vctrl 0.3306 --dir build/ringnoise/ff
