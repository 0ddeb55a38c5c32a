# Ring over the whole control range on bands 0 and 31

A held pump can leave vctrl anywhere between 0 and vdd, so band 0 and band 31 were stepped from 0 to vdd in 50 mV steps in one `vco_sweep.sp` run per corner (a script outside the benches that calls ring.run_sweep with the lag check recording instead of failing), on the final ring and bias.

| corner | band 0 at 0 V | band 0 at vdd | band 31 at 0 V | band 31 at vdd | stage-1 lag |
|--------|---------------|---------------|----------------|----------------|-------------|
| tt     | 2.687 GHz     | 2.248 GHz     | 6.802 GHz      | 4.913 GHz      | 0.125 at all 30 steps |
| ss     | 2.715 GHz     | 2.366 GHz     | 6.343 GHz      | 4.720 GHz      | 0.125 at all 30 steps |
| ff     | 2.928 GHz     | 2.025 GHz     | 6.605 GHz      | 5.065 GHz      | 0.125 at all 32 steps |

The ring oscillated in the wanted mode at every step, and the frequency fell with vctrl everywhere except near vdd on band 31, where the curve is flat and rose by 1 MHz between the last two steps at tt and ff. Before the floor loads went in, band 0 at ff bunched above 0.55 V, see vco-ff-low-band-bunching.md.
