# Ring jitter against the ISF prediction at tt

## 1 Check

`make jitter-check` runs outside CI. It finds the band and control voltage for 4.0 GHz at tt by the loop bench's search, measures the ring there with `ring_noise` (ISF, noise and node charge), and then runs the free-running ring for 400 cycles after its 3.5 ns lead-in with a seeded `trrandom` current into each of the eight ring nodes. Each current is Gaussian, held for two time steps (2.498 ps), and sized so that its single-sided density below 1/hold equals the node's white noise averaged over the cycle from the `.noise` runs. The flicker part is not injected. The seed is the header's `.option seed=1`.

The run's timing error is the distance of every crossing of the four differential outputs from a fitted grid. Its variance after k cycles, pooled over the eight crossing kinds, grows as a + b k, and b is fitted over k = 1 to 8 with weights 1/k. The prediction takes `ring_phase_noise` of the noise model with each node's 20-sample ISF, its q_max and the same constant white level, without flicker, and turns S_phi(1 MHz) into a variance a cycle as S_phi f^2 / (2 f_osc^3).

The check tests the ISF and its q_max normalisation, the single-sided noise conventions and the model's white-noise sum. It does not test the weighting of the ISF by the noise over the cycle or the flicker path, because the injected noise is stationary and white.

## 2 Result

The run of `make jitter-check` found band 12 and vctrl 0.3506 V and measured f_osc = 4.0014 GHz. The table below lists the variance of the timing error by lag.

| lag (cycles) | 1      | 2      | 3       | 4       | 5       | 6       | 7       | 8       |
|--------------|--------|--------|---------|---------|---------|---------|---------|---------|
| var (fs^2)   | 440877 | 804861 | 1217830 | 1636418 | 2055648 | 2459351 | 2815377 | 3197460 |

| figure                                | value              |
|---------------------------------------|--------------------|
| accumulated jitter a cycle, run       | 630.3 fs rms       |
| accumulated jitter a cycle, ISF       | 615.6 fs rms       |
| ratio of variances, run / ISF         | 1.048 +- 0.113     |
| ratio of rms jitter, run / ISF        | 1.024              |
| intercept a                           | +37897 fs^2        |

The +- is the standard error of the mean of the slopes fitted to the four quarters of the run. The intercept is a part that does not accumulate, about 195 fs rms, whose cause was not examined. The held noise falls by 0.03% at 4 GHz and 0.3% at 12 GHz, which is neglected.

That run imported `NodeNoise` and `ring_phase_noise` from a stand-in (tests/cases/ring_noise_standin/model/noise.py), which sums mean(gamma^2 white) / (q_max^2 (2 pi f)^2) over the nodes, because model/noise.py was not yet written. `make jitter-check` was run again at commit a4e1f8b with model/noise.py itself. It found the same band, control voltage and ring figures, the same variances by lag, and the same ratios (1.048 +- 0.113 of variance, 1.024 of rms), so the noise model's white path and the stand-in agree to the digits printed.

## 3 Cost

In the run with model/noise.py the ring measurement took 339 s of CPU and the 400-cycle noise run 699 s. The first call took 18.6 minutes of wall time and 21.6 minutes of CPU: the band search and tuning curve, 415 s for the ring measurement and 808 s for the 400-cycle noise run. The data of an earlier call that stopped on its end check gave the same figures (doc/notes/ring-noise-bring-up.md).
