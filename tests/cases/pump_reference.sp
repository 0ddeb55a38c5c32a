* Test input: the reference resistors of a pump
.subckt cp vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold
+ force_lo force_mid force_hi vctrl
Rdt    vdd       quarter   {300k*rscale}    $ divider top
Rdb    quarter   vss       {100k*rscale}    $ divider bottom, 0.25 vdd
Rset   setpoint  vss       {70k*rscale}     $ set resistor
Rat    vdd       amp_tail  {100k*rscale}    $ amplifier tail
Cw01   quarter   vss       {cwire}
.ends cp
