* a cell written with one breach of each netlist rule
.subckt badcell vdd vss a y
Nmp mid a vdd vdd pmos_lvt l=20n nfin=2
Nmn mid a vss vss nmos_lvt l=20n nfin=1
Mold y mid vss vss nmos_lvt l=20n nfin=1
Rload y vss 10k
Cload y vss 1f
xhalf vdd vss mid y inv m=2
Cy y vss {cwire}
.ends badcell
