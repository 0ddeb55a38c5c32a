# Bias: vbn filter resistor against its capacitor

The vbn filter's resistor adds its own 4kTR noise to vbn, and above the corner it is filtered exactly like the bias's own noise, so the ratio of the two holds at every frequency. The bias leaves about 26 nV/√Hz of white noise on the diode node at tt (`.noise` run of the bias alone, 1 to 10 MHz). To keep the resistor's noise at half of that or less, R must be 10 kOhm or less, and with the nominal corner at 128 kHz or below (200 kHz with R and C at 0.8) C must then be 125 pF or more. A capacitor of some tens of picofarads needs 12.6 kOhm or more, whose 14.4 nV/√Hz is 0.55 of the bias's own.

R = 10 kOhm and C = 130 pF were chosen. The resistor adds 12.9 nV/√Hz, 0.49 of the bias's own, and the nominal corner is 122 kHz (191 kHz at ff). A `.noise` run of the bias alone at tt gives 114.9, 34.7, 3.62 and 0.35 nV/√Hz on vbn at 10 kHz, 100 kHz, 1 MHz and 10 MHz, against 114.6, 43.3, 27.9 and 26.5 nV/√Hz on the diode node. With the resistor made noiseless the vbn figure at 1 MHz is 3.38 nV/√Hz, so the resistor's share there is 1.3 nV/√Hz.
