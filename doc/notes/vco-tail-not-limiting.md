# VCO stage ignored its tail current

The first stage had no added node capacitance and ran at 21.5 GHz on band 16 in `vco_tune.sp` at tt, drawing only 0.69 mA in total. The tail node sat near 30 mV, so the tail mirrors were in triode and the band code moved the frequency by less than 25% from band 0 to band 31. The output nodes held only a few femtofarads, so the charge of each edge came from the tail node's own capacitance and never through the mirror. Gate capacitors of 450 fins on every output now slow the edges until the tail current sets the slew, and the band code moves the frequency from 2.48 to 4.89 GHz at tt and vtune 0.325 V.
