* The cells of bench gate
* clock_gate
.subckt clock_gate_flop vdd vss d q ck ckb
Nmtn d ckb master vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nmtp d ck master vdd pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nmin master_n master vss vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nmip master_n master vdd vdd pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nmkn1 master_keep_n ck vss vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n
Nmkn2 master master_n master_keep_n vss nmos_lvt l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n
Nmkp1 master_keep_p ckb vdd vdd pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n
Nmkp2 master master_n master_keep_p vdd pmos_lvt l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n
Nstn master_n ck slave vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nstp master_n ckb slave vdd pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nsin q slave vss vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nsip q slave vdd vdd pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nskn1 slave_keep_n ckb vss vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n
Nskn2 slave q slave_keep_n vss nmos_lvt l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n
Nskp1 slave_keep_p ck vdd vdd pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n
Nskp2 slave q slave_keep_p vdd pmos_lvt l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n
Cmaster        master         vss  {cwire}
Cmastern       master_n       vss  {cwire}
Cmasterkn      master_keep_n  vss  {cwire}
Cmasterkp      master_keep_p  vss  {cwire}
Cslave         slave          vss  {cwire}
Cslavekn       slave_keep_n   vss  {cwire}
Cslavekp       slave_keep_p   vss  {cwire}
.ends clock_gate_flop

.subckt clock_gate vdd vss clk en out
Nc1n clk_n clk vss vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nc1p clk_n clk vdd vdd pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nc2n clk_d clk_n vss vss nmos_lvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nc2p clk_d clk_n vdd vdd pmos_lvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nc3n clk_dn clk_d vss vss nmos_lvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nc3p clk_dn clk_d vdd vdd pmos_lvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Xsync1 vdd vss en sync1 clk_d clk_dn clock_gate_flop
Xsync2 vdd vss sync1 sync2 clk_d clk_dn clock_gate_flop
Nltn sync2 clk_n latch vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nltp sync2 clk latch vdd pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nlin latch_n latch vss vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nlip latch_n latch vdd vdd pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nlkn1 latch_keep_n clk vss vss nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n
Nlkn2 latch latch_n latch_keep_n vss nmos_lvt l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n
Nlkp1 latch_keep_p clk_n vdd vdd pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n
Nlkp2 latch latch_n latch_keep_p vdd pmos_lvt l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n
Nan1 nand clk nand_stack vss nmos_lvt l=20n nfin=4   asej=1.836e-15 adej=3.672e-15 psej=136n   pdej=380n
Nan2 nand_stack latch vss vss nmos_lvt l=20n nfin=4   asej=3.672e-15 adej=1.836e-15 psej=380n   pdej=136n
Nap1 nand clk vdd vdd pmos_lvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nap2 nand latch vdd vdd pmos_lvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nodn out nand vss vss nmos_lvt l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n
Nodp out nand vdd vdd pmos_lvt l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n
Cclk           clk            vss  {cwire}
Cen            en             vss  {cwire}
Cout           out            vss  {cwire}
Cclkn          clk_n          vss  {cwire}
Cclkd          clk_d          vss  {cwire}
Cclkdn         clk_dn         vss  {cwire}
Csync1         sync1          vss  {cwire}
Csync2         sync2          vss  {cwire}
Clatch         latch          vss  {cwire}
Clatchn        latch_n        vss  {cwire}
Clatchkn       latch_keep_n   vss  {cwire}
Clatchkp       latch_keep_p   vss  {cwire}
Cnand          nand           vss  {cwire}
Cnandstack     nand_stack     vss  {cwire}
.ends clock_gate
