* a cell with devices off the kit's one gate length, and two that keep it
.subckt lencell vdd vss a y
Nlong   y      a      vss    vss    nmos_lvt  l=40n nfin=2
Nload   y      a      vdd    vdd    pmos_slvt l=320n nfin=1
Nnone   y      a      vss    vss    nmos_lvt  nfin=1
Nexpr   y      a      vss    vss    nmos_lvt  l={2*10n} nfin=1
Nnear   y      a      vss    vss    nmos_lvt  l=21n nfin=1
Nplain  y      a      vss    vss    nmos_lvt  l=20n nfin=1
Nsci    y      a      vss    vss    nmos_lvt  l=2e-8 nfin=1
Ca      a      vss    {cwire}
Cy      y      vss    {cwire}
.ends lencell
