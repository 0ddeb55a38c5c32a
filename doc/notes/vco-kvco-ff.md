# VCO gain too high at ff

With the band-switched tuning loads at L = 160 nm, `vco_tune.sp` gave a Kvco of -4.7 GHz/V on band 16 at tt and -9.1 GHz/V at ff, where band 16 ran at 6.05 GHz at vtune 0.20 V and 4.19 GHz at 0.325 V. At -40 C the slvt loads come well into strong inversion at the low end of the window, so the load current, and with it the frequency, rose steeply there. Doubling the load length to 320 nm halves the load current and brings band 16 to -3.4 GHz/V at tt and -1.9 GHz/V at ff. The node capacitors were cut from 500 to 450 fins to keep 4.0 GHz near vtune 0.325 V on band 16.
