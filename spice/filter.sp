* ============================================================================
* filter.sp  Second-order passive loop filter
* ============================================================================
.subckt filter vctrl vss
Rz     vctrl  zero  {6.0k*rscale}    $ zero at 9.3e6 rad/s with C1, 50 deg at R and C of 0.8
C1     zero   vss   {18p*cscale}     $ integrating cap, C1/C2 near 26
C2     vctrl  vss   {0.7p*cscale}    $ ripple pole well above crossover
Cwz    zero   vss   {cwire}
Cwv    vctrl  vss   {cwire}
.ends filter
