# Loop settled slowly from the ring's start offset

With the redrawn ring, the loop bench's whole transistor loop at tt (band 12, trim code 13, 100 ps step) crossed zero about 45 ns after the release, undershot to -29 ps and then crept back with a time constant near 100 ns, so the error stayed above 20 ps until 151 ns after the release. At ss it undershot to -49 ps and had not settled 213 ns after the release. Each run cost about 7 s of CPU per simulated ns, so settling there would have taken the run past 30 minutes a corner.

The cause is the ring's frequency at the release, not the loop's phase margin. The loop deck presets vctrl and the filter's integrating node with .ic, and the charge that the ring's start couples into vctrl moved vctrl about 1 mV off the preset before the release (the first `make loop CORNER=tt` with the model comparison saw the divider at 4005.5 ps). At -3.6 GHz/V that is about 0.1% of frequency, or 4 ps of phase a reference cycle, which the integrator must take up while the phase step is pulled in.

The deck now holds vctrl and the integrating node at the preset through 100 ohm from a bench source until the release, and opens both with `alter` in the same stop of the control block that places the reference and the release.
