# Bias: output current rose with temperature

The beta multiplier's current rises with temperature at every corner. With the first multiplier it rose from 43.4 µA at -40 C to 60.4 µA at 125 C (tt, 0.70 V), and from 54.6 to 76.9 µA at ff with R at 0.8. With R at 1.2 the ff spread from its own point (0.735 V, -40 C) reached +67%, far outside the ±10% that keeps the lowest band from running fast at ff, 0.665 V and 125 C.

A resistor across the diode Nn1 was tried first as a current that falls with temperature. It takes current from the multiplier's own loop, so the multiplier found a new point at 5 to 17 µA with a spread of -31% to +52% over the five process and passives settings, which is no better.

The fix is a separate current, the gate voltage of Nc1 held across Rc by the follower Nc2 and mirrored into the output diode beside the multiplier's share. Nc1 has 32 fins and about 2 µA from the multiplier, so it runs in weak inversion, where its gate voltage falls by about 0.5 mV/K. A scratch deck summed the two shares from each setting's DC sweep and gave the flattest output with about 1.4 times as much falling current as multiplier current at tt, which Np5 (20 fins) and Np3 (23 fins) set. At first Nc1 had 8 fins and a current of 6 µA, and its gate voltage followed the multiplier's rising current so closely that the falling current dropped by only 14% over temperature.

The worst spread over the five process and passives settings (scratch DC sweeps at -40, 25 and 125 C and three supplies) then depends on the multiplier's density. With Rs at 5.4 kOhm, a 17-fin Np3 and single-device mirrors for the falling current it was 8.9% (ss with R at 0.8), with 23 nV/√Hz of white noise on the diode node at tt. Rs at 6.5 kOhm, a 23-fin Np3 and stacked mirrors for the falling current gave 7.5% and 26 nV/√Hz, and Rs at 8 kOhm with a 31-fin Np3 gave 6.5% and 30 nV/√Hz, because the output then multiplies a smaller multiplier current by a larger ratio. The 6.5 kOhm design was kept.

The falling current adds noise of its own. At tt the white noise on the diode node rose from 17.4 nV/√Hz with the first multiplier to 26.4 nV/√Hz, and from 23.2 to 27.9 nV/√Hz at 1 MHz, while the noise at 10 kHz fell from 157 to 115 nV/√Hz (`.noise` runs of the bias alone).
