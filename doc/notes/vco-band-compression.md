# VCO upper bands compressed with fixed tuning loads

With one fixed pair of tuning loads per stage, `vco_tune.sp` at tt gave 4.4 GHz on band 31 at vtune 0.45 V against 3.7 GHz on band 16, and band 0 at vtune 0.2 V ran faster than band 4. Between edges the stage carries only the load current, so a tail larger than the load current sat in triode and added little, while a tail smaller than a strong load turned the stage into a fast small-swing one. Each band bit now switches a tuning load of half its tail fins onto vctrl together with its tail mirror, so the ratio of load to tail holds over the bands and the frequency rises with the band code at every vctrl.
