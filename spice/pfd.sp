* ============================================================================
* pfd.sp  TSPC phase-frequency detector with delayed reset
* ============================================================================
.subckt pfd vdd vss ref div rst up upb dn dnb

* ----------------------------------------------------------------------------
* Reference flop
* ----------------------------------------------------------------------------
* The precharge path is cut by its own PMOS while reset is high, so a held
* reset never fights the clock.
Nrpa   ref_pre   reset     vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n   $ precharge cut during reset
Nrpb   ref_x     ref       ref_pre   vdd   pmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n  $ precharge while ref low
Nrnr   ref_x     reset     vss       vss   nmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n  $ reset discharge, on the pulse path
Nrpy   ref_y     ref_x     vdd       vdd   pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n  $ restores ref_y, on the pulse path
Nrny   ref_y     ref       ref_foot  vss   nmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n  $ evaluate on ref rise
Nrnf   ref_foot  ref_x     vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n   $ evaluate foot
Nrqp   ref_q     ref_y     vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ flop output inverter
Nrqn   ref_q     ref_y     vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ flop output inverter
Nrkp   ref_y     ref_q     vdd       vdd   pmos_rvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ weak keeper, gives ref_y a DC state
Nrkn   ref_y     ref_q     vss       vss   nmos_rvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ weak keeper, gives ref_y a DC state

* ----------------------------------------------------------------------------
* Divider flop
* ----------------------------------------------------------------------------
Ndpa   div_pre   reset     vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n   $ precharge cut during reset
Ndpb   div_x     div       div_pre   vdd   pmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n  $ precharge while div low
Ndnr   div_x     reset     vss       vss   nmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n  $ reset discharge, on the pulse path
Ndpy   div_y     div_x     vdd       vdd   pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n  $ restores div_y, on the pulse path
Ndny   div_y     div       div_foot  vss   nmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n  $ evaluate on div rise
Ndnf   div_foot  div_x     vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n   $ evaluate foot
Ndqp   div_q     div_y     vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ flop output inverter
Ndqn   div_q     div_y     vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ flop output inverter
Ndkp   div_y     div_q     vdd       vdd   pmos_rvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ weak keeper, gives div_y a DC state
Ndkn   div_y     div_q     vss       vss   nmos_rvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ weak keeper, gives div_y a DC state

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
Nbap   both_n    ref_q     vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ coincidence NAND
Nbbp   both_n    div_q     vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ coincidence NAND
Nban   both_n    ref_q     both_m    vss   nmos_lvt  l=20n nfin=3   asej=1.377e-15 adej=2.754e-15 psej=102n   pdej=285n  $ coincidence NAND, stacked
Nbbn   both_m    div_q     vss       vss   nmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=1.377e-15 psej=285n   pdej=102n  $ coincidence NAND, stacked

* delay chain
Nd1p   delay_1   both_n    vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ two stages keep the pulse under 60 ps at ss
Nd1n   delay_1   both_n    vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ two stages keep the pulse under 60 ps at ss
Nd2p   delay_2   delay_1   vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ two stages keep the pulse under 60 ps at ss
Nd2n   delay_2   delay_1   vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ two stages keep the pulse under 60 ps at ss

* external reset merge
Nrip   rst_n     rst       vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ rst inverter
Nrin   rst_n     rst       vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ rst inverter
Nmap   reset     delay_2   vdd       vdd   pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n  $ drives four reset gates
Nmbp   reset     rst_n     vdd       vdd   pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n  $ drives four reset gates
Nman   reset     delay_2   reset_m   vss   nmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=3.672e-15 psej=136n   pdej=380n  $ reset NAND, stacked
Nmbn   reset_m   rst_n     vss       vss   nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=1.836e-15 psej=380n   pdej=136n  $ reset NAND, stacked

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* The complement passes an always-on transmission gate in place of the true
* output's first inverter, so up and upb switch within a few picoseconds.
Nu1p   up_1      ref_q     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ true path, first inverter
Nu1n   up_1      ref_q     vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ true path, first inverter
Nu2p   up        up_1      vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives pump gating
Nu2n   up        up_1      vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives pump gating
Nutn   up_t      vdd       ref_q     vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ matches one inverter delay
Nutp   up_t      vss       ref_q     vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ matches one inverter delay
Nu3p   upb       up_t      vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives pump gating
Nu3n   upb       up_t      vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives pump gating

Nv1p   dn_1      div_q     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ true path, first inverter
Nv1n   dn_1      div_q     vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ true path, first inverter
Nv2p   dn        dn_1      vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives pump gating
Nv2n   dn        dn_1      vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives pump gating
Nvtn   dn_t      vdd       div_q     vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ matches one inverter delay
Nvtp   dn_t      vss       div_q     vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ matches one inverter delay
Nv3p   dnb       dn_t      vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives pump gating
Nv3n   dnb       dn_t      vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives pump gating

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw01   ref_pre   vss  {cwire}
Cw02   ref_x     vss  {cwire}
Cw03   ref_y     vss  {cwire}
Cw04   ref_foot  vss  {cwire}
Cw05   ref_q     vss  {cwire}
Cw06   div_pre   vss  {cwire}
Cw07   div_x     vss  {cwire}
Cw08   div_y     vss  {cwire}
Cw09   div_foot  vss  {cwire}
Cw10   div_q     vss  {cwire}
Cw11   both_n    vss  {cwire}
Cw12   both_m    vss  {cwire}
Cw13   delay_1   vss  {cwire}
Cw14   delay_2   vss  {cwire}
Cw15   rst_n     vss  {cwire}
Cw16   reset     vss  {cwire}
Cw17   reset_m   vss  {cwire}
Cw18   up_1      vss  {cwire}
Cw19   up_t      vss  {cwire}
Cw20   dn_1      vss  {cwire}
Cw21   dn_t      vss  {cwire}
Cw22   ref       vss  {cwire}
Cw23   div       vss  {cwire}
Cw24   rst       vss  {cwire}
Cw25   up        vss  {cwire}
Cw26   upb       vss  {cwire}
Cw27   dn        vss  {cwire}
Cw28   dnb       vss  {cwire}
.ends pfd
