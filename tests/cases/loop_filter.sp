* ============================================================================
* loop_filter.sp  Loop filter test case with known values
* ============================================================================
.subckt filter vctrl vss
Rz     vctrl  zero  {5.0k*rscale}    $ series resistor
C1     zero   vss   {20p*cscale}     $ integrating cap
C2     vctrl  vss   {1.5p*cscale}    $ ripple cap
Cwz    zero   vss   {cwire}
Cwv    vctrl  vss   {cwire}
.ends filter
