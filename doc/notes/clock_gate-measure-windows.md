# Clock gate: measurement windows of the gate deck

The first duty measure of `benches/decks/gate.sp` used one trig/targ pair with the same `td`, and at tt the falling edge it found came before the rising edge for half of the enable phases, so the high time was negative and those runs failed. The deck now finds the first rising crossing after the window start, the next falling crossing after that rise and the second rise, and takes the duty from those three times. The peak of out while the gate is shut was first taken from 20 ps after the last crossing and up to 20 ps before the first one, and at ss at 4.5 GHz it reported 89 mV that was only the foot of the first enabled edge. The shut window now keeps a quarter period away from the outermost crossings, and the peak fell below 8 mV at every corner and crossing.
