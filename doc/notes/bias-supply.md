# Bias: output current followed the supply

The first beta multiplier (Nn1 4 fins, Nn2 16 fins, Rs 2.7 kOhm, stacked 4-fin PMOS mirrors, the replica switch already under the output diode) gave 48.0, 51.5 and 54.7 µA through the output diode at 0.665, 0.70 and 0.735 V (tt, 25 C, DC sweep of a scratch deck with a replica of the output diode). That is ±6% from the supply alone, the whole of the ±10% allowed for supply and temperature together. With the multiplier's PMOS on a fixed 0.70 V supply its current did not move at all, so the cause is the PMOS side. The diode Np2 keeps its drain one gate voltage below vdd while the mirror Np1 sees the whole supply step, and vbp moves the drain of Nn2 with the supply. The multiplier turns each of these small offsets into a current several times larger, most of all in strong inversion.

A 32-fin nmos_slvt cascode on Nn2 with its gate on core took the spread at tt to ±4.5%. Wide-swing PMOS cascodes with a resistor-made gate bias were worse (±23%), because at 0.665 V the mirrors then leave saturation. Three and four-device PMOS stacks were worse for the same reason. Wider PMOS mirrors helped a little (±3.3% with 16 fins and the cascode).

What worked was a lower density in the multiplier. Rs went from 2.7 to 6.5 kOhm, which cuts the unit current from 26 to 7.6 µA at tt and brings the devices near weak inversion, where an offset moves the current least. The multiplier now keeps the Nn2 cascode and 8-fin PMOS stacks, and the output takes a larger share of it through Np3. The supply spread of the whole bias at tt and 25 C is now about ±2.5%.
