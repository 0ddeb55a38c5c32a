* a cell written with one breach of each netlist rule
.subckt badcell vdd vss a y
Nmp mid a vdd vdd pmos_lvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nmn mid a vss vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Mold y mid vss vss nmos_lvt l=20n nfin=1
Rload y vss 10k
Cload y vss 1f
xhalf vdd vss mid y inv m=2
Cy y vss {cwire}
.ends badcell
