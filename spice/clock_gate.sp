* ============================================================================
* clock_gate.sp  Glitch-free output clock gate with enable synchroniser
* ============================================================================

* ----------------------------------------------------------------------------
* Static master-slave flip-flop, rising edge of ck
* ----------------------------------------------------------------------------
* ck and ckb come from the delayed clock pair, so that q changes well after
* the gate latch has closed on the raw clock.
.subckt clock_gate_flop vdd vss d q ck ckb

* master, open while ck is low
Nmtn   d              ckb       master         vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum, sees only en or the first flop
Nmtp   d              ck        master         vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ pairs with the nmos pass device
Nmin   master_n       master    vss            vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum, drives slave pass gate only
Nmip   master_n       master    vdd            vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ matched to the nmos for equal edges
Nmkn1  master_keep_n  ck        vss            vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ keeper, minimum
Nmkn2  master         master_n  master_keep_n  vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ keeper, minimum
Nmkp1  master_keep_p  ckb       vdd            vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ keeper, minimum
Nmkp2  master         master_n  master_keep_p  vdd  pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ keeper, minimum

* slave, open while ck is high
Nstn   master_n       ck        slave          vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum pass device
Nstp   master_n       ckb       slave          vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ pairs with the nmos pass device
Nsin   q              slave     vss            vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ drives the next stage and its own keeper
Nsip   q              slave     vdd            vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ matched to the nmos for equal edges
Nskn1  slave_keep_n   ckb       vss            vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ keeper, minimum
Nskn2  slave          q         slave_keep_n   vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ keeper, minimum
Nskp1  slave_keep_p   ck        vdd            vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ keeper, minimum
Nskp2  slave          q         slave_keep_p   vdd  pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ keeper, minimum

* wire load
Cmaster        master         vss  {cwire}
Cmastern       master_n       vss  {cwire}
Cmasterkn      master_keep_n  vss  {cwire}
Cmasterkp      master_keep_p  vss  {cwire}
Cslave         slave          vss  {cwire}
Cslavekn       slave_keep_n   vss  {cwire}
Cslavekp       slave_keep_p   vss  {cwire}
.ends clock_gate_flop

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
.subckt clock_gate vdd vss clk en out

* clock phases
Nc1n   clk_n          clk       vss            vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum, light load on clk
Nc1p   clk_n          clk       vdd            vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum, light load on clk
Nc2n   clk_d          clk_n     vss            vss  nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives eight clock gates of two flops
Nc2p   clk_d          clk_n     vdd            vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives eight clock gates of two flops
Nc3n   clk_dn         clk_d     vss            vss  nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives eight clock gates of two flops
Nc3p   clk_dn         clk_d     vdd            vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives eight clock gates of two flops

* enable synchroniser
Xsync1 vdd vss en    sync1 clk_d clk_dn clock_gate_flop
Xsync2 vdd vss sync1 sync2 clk_d clk_dn clock_gate_flop

* gate latch, open while clk is low
* The pass gate is switched by clk itself and by its first inverse, so the
* latch is shut one inverter after clk rises, before the flops can move.
Nltn   sync2          clk_n     latch          vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum pass device
Nltp   sync2          clk       latch          vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ off at once when clk rises
Nlin   latch_n        latch     vss            vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ drives the keeper only
Nlip   latch_n        latch     vdd            vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ drives the keeper only
Nlkn1  latch_keep_n   clk       vss            vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ keeper, minimum
Nlkn2  latch          latch_n   latch_keep_n   vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ keeper, minimum
Nlkp1  latch_keep_p   clk_n     vdd            vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ keeper, minimum
Nlkp2  latch          latch_n   latch_keep_p   vdd  pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ keeper, minimum

* and gate and output driver
Nan1   nand           clk       nand_stack     vss  nmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=3.672e-15 psej=136n   pdej=380n  $ series pair of 4 fins matches one 2-fin pmos
Nan2   nand_stack     latch     vss            vss  nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=1.836e-15 psej=380n   pdej=136n  $ series pair of 4 fins matches one 2-fin pmos
Nap1   nand           clk       vdd            vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives the 12-fin driver input
Nap2   nand           latch     vdd            vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ holds nand high while the gate is shut
Nodn   out            nand      vss            vss  nmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n  $ 10 fF load, 21 ps fall at tt
Nodp   out            nand      vdd            vdd  pmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n  $ evens clk-to-out rise and fall delay

* wire load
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
