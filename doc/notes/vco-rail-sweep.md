# Ring over the whole control range on bands 0 and 31

A held pump can leave vctrl anywhere between 0 and vdd, so band 0 and band 31 were stepped from 0 to vdd in 50 mV steps in one `vco_sweep.sp` run per corner (build/exp/rails.py, not part of the benches), each step checked for a whole period and for the stage-1 lag.

| corner | band 0 at 0 V | band 0 at vdd | band 31 at 0 V | band 31 at vdd | lag |
|--------|---------------|---------------|----------------|----------------|-----|
| tt     | 2.561 GHz     | 2.045 GHz     | 6.785 GHz      | 5.119 GHz      | 0.125 at every step |
| ss     | 2.676 GHz     | 2.222 GHz     | 6.322 GHz      | 5.030 GHz      | 0.125 at every step |
| ff     | 2.435 GHz     | 2.014 GHz     | 6.487 GHz      | 5.072 GHz      | see below |

The ring oscillated at every step of every corner, and the frequency fell monotonically with vctrl except on band 0 at ff. There, above 0.55 V, the lag fell to 0.065 cycle at 0.60 V and 0.037 to 0.038 cycle from 0.65 V to vdd, and the frequency rose from 1.85 GHz at 0.55 V to 2.02 GHz, so the gain changes sign. Band 31 at ff kept 0.125 cycle at every step. This case stays open, see vco-band0-high-vctrl.md.
