* ============================================================================
* filter.sp  Second-order passive loop filter
* ============================================================================
.subckt filter vctrl vss
Rz     vctrl  zero  {6.0k*rscale}    $ zero at 1.04e7 rad/s with C1, still 54 deg at R and C of 0.8
C1     zero   vss   {16p*cscale}     $ integrating cap, C1/C2 near 18
C2     vctrl  vss   {0.9p*cscale}    $ ripple pole above crossover
Cwz    zero   vss   {cwire}
Cwv    vctrl  vss   {cwire}
.ends filter
