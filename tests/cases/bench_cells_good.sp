* two small cells written for the bench's netlist checks
.subckt inv vdd vss a y
Nmp y a vdd vdd pmos_lvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ pull-up
Nmn y a vss vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ pull-down
Cy y vss {cwire}
.ends inv

.subckt pair vdd vss a y
xfirst vdd vss a mid inv
xsecond vdd vss mid y inv
Rmid mid vss {1meg*rscale}
Cmid mid vss {cwire}
.ends pair
