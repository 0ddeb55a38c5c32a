* a cell with devices off the kit's one gate length, and two that keep it
.subckt lencell vdd vss a y
Nlong   y      a      vss    vss    nmos_lvt  l=40n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nload   y      a      vdd    vdd    pmos_slvt l=320n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nnone   y      a      vss    vss    nmos_lvt  nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nexpr   y      a      vss    vss    nmos_lvt  l={2*10n} nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nnear   y      a      vss    vss    nmos_lvt  l=21n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nplain  y      a      vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nsci    y      a      vss    vss    nmos_lvt  l=2e-8 nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Ca      a      vss    {cwire}
Cy      y      vss    {cwire}
.ends lencell
