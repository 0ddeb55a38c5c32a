* ============================================================================
* filter.sp  Second-order passive loop filter
* ============================================================================
.subckt filter vctrl vss
Rz     vctrl  zero  {6.0k*rscale}    $ zero at 8.3e6 rad/s with C1, low enough for 60 deg at R and C of 0.8
C1     zero   vss   {20p*cscale}     $ integrating cap, C1/C2 of 40
C2     vctrl  vss   {0.5p*cscale}    $ ripple pole near 3.4e8 rad/s, well above crossover
Cwz    zero   vss   {cwire}
Cwv    vctrl  vss   {cwire}
.ends filter
