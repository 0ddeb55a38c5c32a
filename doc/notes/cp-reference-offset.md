# Charge pump: unit current high at ss

The amplifier that forces 0.25·vdd across Rset first had single-device NMOS mirror loads, and its systematic offset was 12 mV at tt and 34 mV at ss (`benches/decks/cp.sp`). The output of the amplifier sits at the PMOS gate level (near 0.33 V) while the diode side sits at one NMOS gate voltage, and at 125 °C the short devices have too little gain to hide that difference. Stacking each mirror device in two cut the offset to 6.5 mV at tt and 21 mV at ss. Icp·R at code 16 and vtune 0.325 V is 238 mV at tt, 245 mV at ss and 245 mV at ff, which is 8% above the vdd-scaled value at ss and 2% below it at ff.
