* The cells of bench blocks
* inv
.subckt inv vdd vss a y
Nip y a vdd vdd pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nin y a vss vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
.ends inv

* pfd
.subckt pfd vdd vss a y
Nap y a vdd vdd pmos_lvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nan y a vss vss nmos_lvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Xbuf vdd vss y a inv
Cw1    y         vss       {cwire}
.ends pfd

* cp
.subckt cp vdd vss in out
Rbias  vdd       bias      {10k*rscale}
Nsrc out bias vdd vdd pmos_lvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n
Nsnk out in vss vss nmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nkeep out out vss vss nmos_rvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Cw1    bias      vss       {cwire}
Cw2    out       vss       {cwire}
.ends cp
