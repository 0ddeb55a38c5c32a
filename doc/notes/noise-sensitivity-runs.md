# Ring sensitivity to vbn, vctrl and the supply

## Method

`benches/ring_noise.py` measures the ring's frequency against vbn, vctrl and the supply at the lock point, after the placing run and before the kick run. The deck is `ring_isf.sp` with no kicks. vbn is held by an ideal source at its mean over the whole cycles of the placing run, and vctrl by an ideal source at the lock vctrl. The stepped run holds each of five levels for a window (the base level, vbn up and down by 1 mV, vctrl up and down by 5 mV). The supply of every source in the deck comes from the header's vdd, so the supply takes a run of its own at each sign, with vbn and vctrl held at the base level.

Each window's frequency comes from a grid fit of its crossings over three cycles, read in the first stepped run from two cycles after its step. The base window starts at 3.5 ns, where the kick run's lead-in starts. A run with a window whose crossings lie further than 3 fs from their grid is made again, the stepped run with twice the settling and half the step and a supply run with half the step, up to three runs each (doc/notes/noise-step-settling.md). A window that fails in the last run fails the bench, as does a vbn or vctrl step whose two one-sided slopes differ by more than 5% of the larger. The sensitivity is the central difference.

## Settling and step size

A first stepped run at tt (band 16, vctrl 0.3751 V) held each level for 12 cycles. The frequencies read over three cycles from several delays after each step are listed in the table below, with the largest distance of a crossing from its fitted grid.

| window | from 1 cycle | from 2 cycles | from 3 cycles | from 6 cycles |
|---|---|---|---|---|
| vbn +1 mV | 4.028822 GHz, 0.56 fs | 4.028811 GHz, 0.27 fs | 4.028806 GHz, 0.14 fs | 4.028802 GHz, 0.06 fs |
| vbn -1 mV | 3.971823 GHz, 1.81 fs | 3.971847 GHz, 1.19 fs | 3.971856 GHz, 0.72 fs | 3.971862 GHz, 0.43 fs |
| vctrl +5 mV | 3.978519 GHz, 1.64 fs | 3.978487 GHz, 1.06 fs | 3.978475 GHz, 0.96 fs | 3.978468 GHz, 0.49 fs |
| vctrl -5 mV | 4.022319 GHz, 1.75 fs | 4.022358 GHz, 1.08 fs | 4.022375 GHz, 1.01 fs | 4.022387 GHz, 0.63 fs |

The base window read 4.000444 GHz. From two cycles on, each frequency lies within 0.15% of its step's move from the value read from six cycles on, and the crossings fit their grid within 1.2 fs. The first stepped run reads from two cycles. These runs were made at tt only. At ss, 0.665 V and -40 °C the crossings of a settled ring scattered 3 to 4 fs about their grid at 150 steps a cycle from two to nine cycles after a step, and below 1.2 fs at 300 steps, which the retry of the stepped run reaches.

## Supply steps too large

The first supply runs stepped vdd by 5 mV, and the bench stopped at tt with "vdd: slopes of 3.2110 and 3.5349 GHz/V for the two signs differ by 9.2%". Runs with the window moved from 1.5 to 5.2 ns gave the same slopes within 0.05%, so the ring had settled, and the frequency bends with the supply. At 20 mV steps the slopes were 2.64 and 3.94 GHz/V, and at 1 mV 3.346 and 3.411 GHz/V. The supply now steps by 1 mV.

At ff (band 19, vctrl 0.395 V, 4.158 GHz) the slopes at 1 mV were 0.346 and 0.518 GHz/V, and at 5 mV 0.001 and 0.850 GHz/V, so the frequency peaks about 5 mV above the nominal supply. The supply's two signs are not held to the 5% check. The budget does not take the supply, and its figure is printed only.

## Bias noise deck

`bias_noise.sp` runs `.noise` of the bias cell at vbn with the ring's vco instance as its load. At tt (band 16, vctrl 0.37507 V) the contributions of the ring's own devices to the noise on vbn were below 1e-5 of the bias cell's from 10 kHz to 100 MHz, so the deck's total output noise is taken as the bias noise. The operating point meets a singular matrix at the ring's node capacitors and gets past it by dynamic gmin stepping.

## Results

The figures below come from `ring_noise.measure_sensitivities` on the schematic, called after a placing run at each point outside the blocks bench. The points at ss and ff are near the lock points of earlier blocks runs with the bands moved up by four, and they are not the lock points of the present design.

| corner | band, vctrl | f (GHz) | vbn (GHz/V) | vctrl (GHz/V) | supply (GHz/V) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 16, 0.3751 V | 4.0003 | +28.48 | -4.387 | +3.378 | 39 |
| ss | 16, 0.33 V | 3.9891 | +19.53 | -2.941 | +2.884 | 37 |
| ff | 19, 0.395 V | 4.1584 | +44.75 | -3.255 | +0.432 | 42 |

The two signs differed by 0.81%, 0.96% and 1.64% for vbn and by 0.18%, 1.99% and 2.64% for vctrl at tt, ss and ff.
