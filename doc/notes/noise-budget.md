# Jitter budget by source

The blocks bench estimates the integrated jitter from 10 kHz to 100 MHz at N = 16, at the band, trim code and lock point of the model's cold start. Each source is a single-sided spectrum taken to the output through the loop model of `model/loop.py` at the trimmed code, and the sources are added in power. The reference is taken as noiseless. ngspice has no periodic noise analysis, so every figure is an estimate from simulated sensitivities and device noise.

## Sources

The sources and their transfers to the output phase are listed in the table below, with G the open-loop gain including the PFD's sampling delay.

| Source | Spectrum | Transfer |
|---|---|---|
| Ring | ISF and node noise from `benches/ring_noise.py`, white part through the rms of the effective ISF, flicker through its DC term | 1/(1+G) |
| Bias | `bias_noise.sp`, noise on vbn of the bias cell with the ring at the lock point as its load, through K_vbn^2 / f^2 with K_vbn from the ring's own stepped runs | 1/(1+G) |
| Pump | `cp_noise.sp`, short-circuit output current with UP and DN on at the trim code and the lock vctrl, folded through a window of the PFD's reset pulse in each reference period | Z(s) 2 pi Kvco / s / (1+G) |
| Filter resistor | `filter_noise.sp`, open-circuit noise on vctrl, held within 5% of 4kTR (C1/(C1+C2))^2 at the corner's rscale and temperature | 2 pi Kvco / s / (1+G) |
| PFD and divider | `gate_noise.sp` and `pfd_noise.sp`, edge timing noise per reference cycle, flat up to half the reference frequency | N G/(1+G) |

The window folds the pump's white noise down at the duty cycle and its slow noise at the square of the duty cycle. The pump's noise up to 100 MHz is slow against the 30 to 45 ps pulse, so above 100 kHz the noise folded down from above 1 GHz sets the level. At tt it is 0.52 pA/rtHz, where the slow part alone would give 0.10.

The timing noise of a path gate is the rms noise of a kit inverter with the PFD's output fins, held at its trip point with its input on its output, divided by the slew of each gate on the path in a transient of the real PFD and pump. Five gates lie on each PFD path, and each path counts twice, because a pump pulse ends through the reset's own gates. The divider's output edge is given eleven gates at the mean noise of the PFD's gates, without a simulation of its slews. The estimate overstates the noise of a moving edge, which integrates the node noise over its transition only.

## First results, with a synthetic ring

These figures were taken before the ring's ISF bench was in place, so the ring was the typed-in stand-in of `tests/cases/noise_ring_standin.txt` (L(1 MHz) of -84.7 dBc/Hz, FOM of -156.7 dBc/Hz at 1 mW). The other sources were simulated at each corner with the model parameters and N = 16 cold start of a blocks run at that corner, by `PYTHONPATH=tests/cases/noise_standin python3 benches/noise_budget.py --corner C --params P --band B --trim T --vctrl V`. The figures are listed in the table below.

| Corner | Band, trim, vctrl | Pump at 10 MHz (pA/rtHz), duty | Edge noise (fs) | Ring (ps) | Pump (ps) | Resistor (ps) | PFD and divider (ps) | Total (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 12, 13, 0.351 V | 12.2, 0.85% | 260 | 1.52 | 0.26 | 0.73 | 0.09 | 1.70 |
| ss | 12, 17, 0.326 V | 15.2, 1.14% | 441 | 1.76 | 0.30 | 0.64 | 0.13 | 1.90 |
| ff | 15, 19, 0.395 V | 20.1, 0.67% | 177 | 1.45 | 0.22 | 0.38 | 0.06 | 1.51 |

The ring's figure describes the stand-in only. The figures with the ring's own ISF and noise are in doc/notes/ring-noise-corners.md and doc/notes/ring-noise-cost.md. The decks and the folding take 5 to 7 s of CPU a corner. The whole blocks bench at tt ran with the stand-in on the path and printed the same figures.

The bias term is the free-running phase noise K_vbn^2 S_vbn(f) / f^2, where K_vbn is the ring's frequency step over its vbn step in Hz/V. It reaches the output like the ring's own noise. The ring's sensitivities to vctrl and to the supply come from the same runs (doc/notes/noise-sensitivity-runs.md). The vctrl figure is printed beside the model's Kvco, through which the pump and filter noise reach the ring. The supplies of every bench are ideal sources, so supply noise is not in the budget, and the supply sensitivity is printed only. The bench stops where the vbn held in the ring's runs lies more than 1 mV from the bias cell's DC point.

The figure of merit jitter_fom_db is 10 log10(sigma^2 P / 1 mW), with sigma the integrated jitter in seconds and P the ring core's power from the ring noise run. The PLL's total power comes from the loop bench.

## Bias term at tt

The blocks bench of commit 4deebb3 at tt (`make blocks CORNER=tt`, schematic noise runs through the loop model, the present bias cell without a filter on vbn) printed the figures in the table below. The lock point was band 16, trim 11 and vctrl 0.3751 V.

| Figure | Value |
|---|---|
| jitter_ps | 13.05 |
| jitter_vco_ps | 3.90 |
| jitter_bias_ps | 12.42 |
| jitter_pump_ps | 0.27 |
| jitter_resistor_ps | 0.87 |
| jitter_pfd_divider_ps | 0.10 |
| jitter_fom_db | -218.23 |
| vbn noise at 10 kHz and 1 MHz | 156.68 and 23.20 nV/rtHz |
| vbn_sensitivity_ghz_per_v | +28.48 |
| vctrl_sensitivity_ghz_per_v | -4.386, against the model's Kvco of 4.239 |
| vdd_sensitivity_ghz_per_v | +3.377 |
| sensitivity runs | 39 s of CPU |
| noise_budget_cpu_s | 5.38 |
| bench_cpu_min | 10.71 |

The bias term alone exceeds the 5 ps limit until vbn is filtered before the ring's tails.

## Open points

The flicker noise of the PFD and divider gates is not in the edge estimate. The supply noise is not in the budget.
