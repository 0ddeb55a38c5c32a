# Ring buffer: input load set by the bias resistor

With 3 fF coupling capacitors, two-fin first inverters and 100 kOhm bias resistors, the buffer loaded each ring output with 2.5 fF small-signal and 1.8 fF over a full swing (benches/decks/d2s.sp, tt, 4.0 GHz, 0.3 Vpp). Halving the coupling capacitors and going to one-fin inverters brought this only to 1.5 fF, because the bias resistor returns the inverted output to the gate and acts as a Miller element across the first inverter. Raising the resistor to 400 kOhm cut the load to about 0.7 fF at tt and also lowered the buffer current. At 1 MOhm the operating point failed at ff, so 400 kOhm was kept.
