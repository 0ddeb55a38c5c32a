* a cell with devices that lack junctions or carry ones that do not fit their fins
.subckt junccell vdd vss a y
Nbare   y      a      vss    vss    nmos_lvt  l=20n nfin=2
Nhalf   y      a      vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15
Ndouble y      a      vss    vss    nmos_lvt  l=20n nfin=2   asej=3.672e-15 adej=3.672e-15 psej=190n   pdej=190n
Nmixed  y      a      vss    vss    nmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=190n   pdej=190n
Nexpr   y      a      vss    vss    nmos_lvt  l=20n nfin=2   asej={2*9.18e-16} adej=1.836e-15 psej=190n pdej=190n
Nend    y      a      vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nshared y      a      mid    vss    nmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n
Nlower  mid    a      vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n
Ca      a      vss    {cwire}
Cy      y      vss    {cwire}
Cmid    mid    vss    {cwire}
.ends junccell
