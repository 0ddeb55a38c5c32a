* The cells of bench blocks
* inv
.subckt inv vdd vss a y
Nip y a vdd vdd pmos_lvt l=20n nfin=1
Nin y a vss vss nmos_lvt l=20n nfin=1
.ends inv

* pfd
.subckt pfd vdd vss a y
Nap y a vdd vdd pmos_lvt l=20n nfin=2
Nan y a vss vss nmos_lvt l=20n nfin=2
Xbuf vdd vss y a inv
Cw1    y         vss       {cwire}
.ends pfd

* cp
.subckt cp vdd vss in out
Rbias  vdd       bias      {10k*rscale}
Nsrc out bias vdd vdd pmos_lvt l=20n nfin=4
Nsnk out in vss vss nmos_slvt l=20n nfin=2
Nkeep out out vss vss nmos_rvt l=20n nfin=1
Cw1    bias      vss       {cwire}
Cw2    out       vss       {cwire}
.ends cp
