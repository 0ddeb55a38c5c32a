* ============================================================================
* cp.sp  Trimmable current-steering charge pump with replica bias
* ============================================================================
.subckt cp vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold
+ force_lo force_mid force_hi vctrl

* ----------------------------------------------------------------------------
* Unit current reference
* ----------------------------------------------------------------------------
* Half of vdd is forced across Rset, 140k, which sets the same unit current
* as a quarter across 70k. Icp follows vdd and rscale in the same way as the
* calibration step and the filter resistor. At a quarter of vdd the PMOS
* input pair sat within 50 mV of triode at ss and -40 C, and the unit
* current came out 13% low. The unit source is drawn and loaded like a trim
* unit, with its closed switch, so the units copy it at mid window.
Rdt    vdd       half      {200k*rscale}                 $ divider top, 1.75 uA at tt
Rdb    half      vss       {200k*rscale}                 $ divider bottom, 0.5 vdd
Rset   setpoint  vss       {140k*rscale}                 $ 0.5 vdd / 140k = 2.5 uA
Nm0a   master_2  vbp       vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n    $ 1 unit at 2 fins, like the trim units
Nm0c   master_1  vbp       master_2  vdd   pmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=9.18e-16  psej=68n    pdej=68n    $ 1 unit at 2 fins, like the trim units
Nm0d   master    vbp       master_1  vdd   pmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=9.18e-16  psej=68n    pdej=68n    $ 1 unit at 2 fins, like the trim units
Nm0b   master_s  vbp       master    vdd   pmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n   $ 1 unit at 2 fins, like the trim units
Nm0s   setpoint  vss       master_s  vdd   pmos_slvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ closed switch, 1 fin per unit

* reference amplifier
* The load is a stack of three so that its diode level sits within a few mV
* of vbp. With a stack of two the 20 mV between them gave 22 mV of offset at ss.
Rat    vdd       amp_tail  {60k*rscale}                  $ tail near 2.5 uA at tt, starts unaided
Nama   amp_left  setpoint  amp_tail  vdd   pmos_slvt l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n   $ input pair at 0.35 V common mode
Namb   vbp       half      amp_tail  vdd   pmos_slvt l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n   $ input pair at 0.35 V common mode
Namc   amp_left  amp_left  amp_lm    vss   nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n    $ load of three, diode level near vbp
Name   amp_lm    amp_left  amp_ln    vss   nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=4.59e-16  psej=34n    pdej=34n    $ load of three, diode level near vbp
Nami   amp_ln    amp_left  vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n    $ load of three, diode level near vbp
Namd   vbp       amp_left  amp_rm    vss   nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n    $ load of three, diode level near vbp
Namf   amp_rm    amp_left  amp_rn    vss   nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=4.59e-16  psej=34n    pdej=34n    $ load of three, diode level near vbp
Namj   amp_rn    amp_left  vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n    $ load of three, diode level near vbp
Cvbp   vbp       vdd       {1p*cscale}                   $ dominant pole of the current loop

* tail bias for the amplifiers
Nt0a   tail_mid  vbp       vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n    $ unit copy
Nt0b   vbn_tail  vbp       tail_mid  vdd   pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n    $ unit copy
Nt1a   vbn_tail  vbn_tail  tail_low  vss   nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n    $ diode, stacked like the tails
Nt1b   tail_low  vbn_tail  vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n    $ diode, stacked like the tails

* ----------------------------------------------------------------------------
* Replica leg and matching amplifier
* ----------------------------------------------------------------------------
* The amplifier sets the sink gate so that the replica's midpoint sits at
* vctrl, so the UP and DN unit currents are equal at every vctrl. Each half
* carries 2.5 uA a side into a load drawn like a unit source or sink, so its
* diode level is the level vbn needs and the halves add no systematic offset.
* The replica is drawn as 16 units like those of the trim bits. Its threshold
* spread moves the currents of every code, and at one unit it set most of the
* UP and DN mismatch of a die.
Nrpa   rep_pm_2  vbp       vdd       vdd   pmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Nrpc   rep_pm_1  vbp       rep_pm_2  vdd   pmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Nrpd   rep_pm    vbp       rep_pm_1  vdd   pmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Nrpb   rep_p     vbp       rep_pm    vdd   pmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Nrps   replica   vss       rep_p     vdd   pmos_slvt l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ closed switch, 1 fin per unit
Nrns   replica   vdd       rep_n     vss   nmos_slvt l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ closed switch, 1 fin per unit
Nrna   rep_nm_2  vbn       vss       vss   nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Nrnc   rep_nm_1  vbn       rep_nm_2  vss   nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Nrnd   rep_nm    vbn       rep_nm_1  vss   nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Nrnb   rep_n     vbn       rep_nm    vss   nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins

* n input half
Nmt1   match_nt1 vbn_tail  vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n    $ tail, 5 uA
Nmt2   match_nt  vbn_tail  match_nt1 vss   nmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n   $ tail, 5 uA
Nmn1   match_nl  replica   match_nt  vss   nmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n   $ input pair, upper common mode
Nmn2   vbn       vctrl     match_nt  vss   nmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n   $ input pair, upper common mode
Nmp3   match_nl  match_nl  match_ml  vdd   pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n    $ load, a unit source
Nmp5   match_ml  match_nl  vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n    $ load, a unit source
Nmp4   vbn       match_nl  match_mr  vdd   pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n    $ load, a unit source
Nmp6   match_mr  match_nl  vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n    $ load, a unit source

* p input half
Nmt3   match_pt1 vbp       vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n    $ tail, 5 uA
Nmt4   match_pt  vbp       match_pt1 vdd   pmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n   $ tail, 5 uA
Nmp1   match_pl  replica   match_pt  vdd   pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n   $ input pair, lower common mode
Nmp2   vbn       vctrl     match_pt  vdd   pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n   $ input pair, lower common mode
Nmn3   match_pl  match_pl  match_sl  vss   nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n    $ load, a unit sink
Nmn7   match_sl  match_pl  vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n    $ load, a unit sink
Nmn4   vbn       match_pl  match_sr  vss   nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n    $ load, a unit sink
Nmn8   match_sr  match_pl  vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n    $ load, a unit sink
Cvbn   vbn       vss       {1p*cscale}                   $ dominant pole of the matching loop

* ----------------------------------------------------------------------------
* Dump buffer
* ----------------------------------------------------------------------------
* While a side is idle its current flows into dump, so the buffer takes the
* UP and DN difference of a die, and the source nodes of the steering pairs
* swing by the buffer's offset at every pulse. That charge sets the loop's
* static phase error: at 1 and 2 fins the worst pump seed held dump 37 mV
* below vctrl and gave -53 ps at tt (doc/notes/loop-tt-static-offset.md).
* Twelve times the fins cut the random offset by about 3.5 and the tail of
* about 15 uA a half cuts the offset that the current difference makes.
* n input half
Nbt1   buf_nt1   vbn_tail  vss       vss   nmos_lvt  l=20n nfin=12  asej=5.508e-15 adej=5.508e-15 psej=408n   pdej=408n   $ tail, about 15 uA, twelve unit fins
Nbt2   buf_nt    vbn_tail  buf_nt1   vss   nmos_lvt  l=20n nfin=12  asej=5.508e-15 adej=5.508e-15 psej=408n   pdej=408n   $ tail, about 15 uA, twelve unit fins
Nbn1   buf_nl    vctrl     buf_nt    vss   nmos_slvt l=20n nfin=24  asej=1.1016e-14 adej=1.1016e-14 psej=816n  pdej=816n  $ input pair, upper common mode, 24 fins for offset
Nbn2   dump      dump      buf_nt    vss   nmos_slvt l=20n nfin=24  asej=1.1016e-14 adej=1.1016e-14 psej=816n  pdej=816n  $ input pair, upper common mode, 24 fins for offset
Nbp3   buf_nl    buf_nl    vdd       vdd   pmos_lvt  l=20n nfin=12  asej=5.508e-15 adej=5.508e-15 psej=408n   pdej=408n   $ mirror load, 12 fins for offset
Nbp4   dump      buf_nl    vdd       vdd   pmos_lvt  l=20n nfin=12  asej=5.508e-15 adej=5.508e-15 psej=408n   pdej=408n   $ mirror load, 12 fins for offset

* p input half
Nbt3   buf_pt1   vbp       vdd       vdd   pmos_lvt  l=20n nfin=12  asej=5.508e-15 adej=5.508e-15 psej=408n   pdej=408n   $ tail, about 15 uA, twelve unit fins
Nbt4   buf_pt    vbp       buf_pt1   vdd   pmos_lvt  l=20n nfin=12  asej=5.508e-15 adej=5.508e-15 psej=408n   pdej=408n   $ tail, about 15 uA, twelve unit fins
Nbp1   buf_pl    vctrl     buf_pt    vdd   pmos_slvt l=20n nfin=24  asej=1.1016e-14 adej=1.1016e-14 psej=816n  pdej=816n  $ input pair, lower common mode, 24 fins for offset
Nbp2   dump      dump      buf_pt    vdd   pmos_slvt l=20n nfin=24  asej=1.1016e-14 adej=1.1016e-14 psej=816n  pdej=816n  $ input pair, lower common mode, 24 fins for offset
Nbn3   buf_pl    buf_pl    vss       vss   nmos_lvt  l=20n nfin=12  asej=5.508e-15 adej=5.508e-15 psej=408n   pdej=408n   $ mirror load, 12 fins for offset
Nbn4   dump      buf_pl    vss       vss   nmos_lvt  l=20n nfin=12  asej=5.508e-15 adej=5.508e-15 psej=408n   pdej=408n   $ mirror load, 12 fins for offset
Cdump  dump      vss       {0.2p*cscale}                 $ absorbs the charge of one pulse

* ----------------------------------------------------------------------------
* Trim gate switches
* ----------------------------------------------------------------------------
* A cleared bit ties its source gates to the rails, so no series switch
* takes headroom from the output.
Ni4p   trim4_n   trim4     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ trim inverter
Ni4n   trim4_n   trim4     vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ trim inverter
Ng4p   gp4       trim4_n   vbp       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ static pass to vbp
Ng4u   gp4       trim4     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ bit off, gate to vdd
Ng4n   gn4       trim4     vbn       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ static pass to vbn
Ng4d   gn4       trim4_n   vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ bit off, gate to vss

Ni3p   trim3_n   trim3     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ trim inverter
Ni3n   trim3_n   trim3     vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ trim inverter
Ng3p   gp3       trim3_n   vbp       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ static pass to vbp
Ng3u   gp3       trim3     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ bit off, gate to vdd
Ng3n   gn3       trim3     vbn       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ static pass to vbn
Ng3d   gn3       trim3_n   vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ bit off, gate to vss

Ni2p   trim2_n   trim2     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ trim inverter
Ni2n   trim2_n   trim2     vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ trim inverter
Ng2p   gp2       trim2_n   vbp       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ static pass to vbp
Ng2u   gp2       trim2     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ bit off, gate to vdd
Ng2n   gn2       trim2     vbn       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ static pass to vbn
Ng2d   gn2       trim2_n   vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ bit off, gate to vss

Ni1p   trim1_n   trim1     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ trim inverter
Ni1n   trim1_n   trim1     vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ trim inverter
Ng1p   gp1       trim1_n   vbp       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ static pass to vbp
Ng1u   gp1       trim1     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ bit off, gate to vdd
Ng1n   gn1       trim1     vbn       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ static pass to vbn
Ng1d   gn1       trim1_n   vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ bit off, gate to vss

Ni0p   trim0_n   trim0     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ trim inverter
Ni0n   trim0_n   trim0     vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ trim inverter
Ng0p   gp0       trim0_n   vbp       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ static pass to vbp
Ng0u   gp0       trim0     vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ bit off, gate to vdd
Ng0n   gn0       trim0     vbn       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ static pass to vbn
Ng0d   gn0       trim0_n   vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ bit off, gate to vss

* ----------------------------------------------------------------------------
* Binary-weighted sources and sinks
* ----------------------------------------------------------------------------
* Only the device next to the switches is gated by its trim bit. The rail-side
* device stays biased, so a cleared bit's midpoint sits at the rail and not
* on leakage, which the DC solution needs at ff.
* Every unit is a stack of four 2-fin devices. It has the W/L of a stack of
* two 1-fin devices, so vbp and vbn keep their levels, and four times the
* gate area, which halves the threshold spread per unit.
Ns4a   src4_2    vbp       vdd       vdd   pmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Ns4c   src4_1    vbp       src4_2    vdd   pmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Ns4d   src4      vbp       src4_1    vdd   pmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Ns4b   src4b     gp4       src4      vdd   pmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins, gated
Ns3a   src3_2    vbp       vdd       vdd   pmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ 8 units at 2 fins
Ns3c   src3_1    vbp       src3_2    vdd   pmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ 8 units at 2 fins
Ns3d   src3      vbp       src3_1    vdd   pmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ 8 units at 2 fins
Ns3b   src3b     gp3       src3      vdd   pmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ 8 units at 2 fins, gated
Ns2a   src2_2    vbp       vdd       vdd   pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ 4 units at 2 fins
Ns2c   src2_1    vbp       src2_2    vdd   pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ 4 units at 2 fins
Ns2d   src2      vbp       src2_1    vdd   pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ 4 units at 2 fins
Ns2b   src2b     gp2       src2      vdd   pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ 4 units at 2 fins, gated
Ns1a   src1_2    vbp       vdd       vdd   pmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=1.836e-15 psej=380n   pdej=136n   $ 2 units at 2 fins
Ns1c   src1_1    vbp       src1_2    vdd   pmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=1.836e-15 psej=136n   pdej=136n   $ 2 units at 2 fins
Ns1d   src1      vbp       src1_1    vdd   pmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=1.836e-15 psej=136n   pdej=136n   $ 2 units at 2 fins
Ns1b   src1b     gp1       src1      vdd   pmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=3.672e-15 psej=136n   pdej=380n   $ 2 units at 2 fins, gated
Ns0a   src0_2    vbp       vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n    $ 1 unit at 2 fins
Ns0c   src0_1    vbp       src0_2    vdd   pmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=9.18e-16  psej=68n    pdej=68n    $ 1 unit at 2 fins
Ns0d   src0      vbp       src0_1    vdd   pmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=9.18e-16  psej=68n    pdej=68n    $ 1 unit at 2 fins
Ns0b   src0b     gp0       src0      vdd   pmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n   $ 1 unit at 2 fins, gated

Nk4a   snk4_2    vbn       vss       vss   nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Nk4c   snk4_1    vbn       snk4_2    vss   nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Nk4d   snk4      vbn       snk4_1    vss   nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins
Nk4b   snk4b     gn4       snk4      vss   nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ 16 units at 2 fins, gated
Nk3a   snk3_2    vbn       vss       vss   nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ 8 units at 2 fins
Nk3c   snk3_1    vbn       snk3_2    vss   nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ 8 units at 2 fins
Nk3d   snk3      vbn       snk3_1    vss   nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ 8 units at 2 fins
Nk3b   snk3b     gn3       snk3      vss   nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ 8 units at 2 fins, gated
Nk2a   snk2_2    vbn       vss       vss   nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ 4 units at 2 fins
Nk2c   snk2_1    vbn       snk2_2    vss   nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ 4 units at 2 fins
Nk2d   snk2      vbn       snk2_1    vss   nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ 4 units at 2 fins
Nk2b   snk2b     gn2       snk2      vss   nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ 4 units at 2 fins, gated
Nk1a   snk1_2    vbn       vss       vss   nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=1.836e-15 psej=380n   pdej=136n   $ 2 units at 2 fins
Nk1c   snk1_1    vbn       snk1_2    vss   nmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=1.836e-15 psej=136n   pdej=136n   $ 2 units at 2 fins
Nk1d   snk1      vbn       snk1_1    vss   nmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=1.836e-15 psej=136n   pdej=136n   $ 2 units at 2 fins
Nk1b   snk1b     gn1       snk1      vss   nmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=3.672e-15 psej=136n   pdej=380n   $ 2 units at 2 fins, gated
Nk0a   snk0_2    vbn       vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n    $ 1 unit at 2 fins
Nk0c   snk0_1    vbn       snk0_2    vss   nmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=9.18e-16  psej=68n    pdej=68n    $ 1 unit at 2 fins
Nk0d   snk0      vbn       snk0_1    vss   nmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=9.18e-16  psej=68n    pdej=68n    $ 1 unit at 2 fins
Nk0b   snk0b     gn0       snk0      vss   nmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n   $ 1 unit at 2 fins, gated

* ----------------------------------------------------------------------------
* Switch gating
* ----------------------------------------------------------------------------
* hold steers both currents to the dump node through the same gates that
* the PFD drives, so the switch pairs keep one gate delay in every mode.
Nhip   hold_n    hold      vdd       vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ hold inverter
Nhin   hold_n    hold      vss       vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ hold inverter

* UP to vctrl, low active: NAND(up, hold_n)
Nga1   up_on_n   up        vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ NAND pull-up
Nga2   up_on_n   hold_n    vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ NAND pull-up
Nga3   up_on_n   up        up_on_m   vss   nmos_lvt  l=20n nfin=3   asej=1.377e-15 adej=2.754e-15 psej=102n   pdej=285n   $ NAND stack
Nga4   up_on_m   hold_n    vss       vss   nmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=1.377e-15 psej=285n   pdej=102n   $ NAND stack

* UP to dump, low active: NOR(upb, hold)
Ngb1   up_off_m  hold      vdd       vdd   pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=1.377e-15 psej=285n   pdej=102n   $ NOR stack
Ngb2   up_off_n  upb       up_off_m  vdd   pmos_lvt  l=20n nfin=3   asej=1.377e-15 adej=2.754e-15 psej=102n   pdej=285n   $ NOR stack
Ngb3   up_off_n  upb       vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ NOR pull-down
Ngb4   up_off_n  hold      vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ NOR pull-down

* DN to vctrl, high active: NOR(dnb, hold)
Ngc1   dn_on_m   hold      vdd       vdd   pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=1.377e-15 psej=285n   pdej=102n   $ NOR stack
Ngc2   dn_on     dnb       dn_on_m   vdd   pmos_lvt  l=20n nfin=3   asej=1.377e-15 adej=2.754e-15 psej=102n   pdej=285n   $ NOR stack
Ngc3   dn_on     dnb       vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ NOR pull-down
Ngc4   dn_on     hold      vss       vss   nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ NOR pull-down

* DN to dump, high active: NAND(dn, hold_n)
Ngd1   dn_off    dn        vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ NAND pull-up
Ngd2   dn_off    hold_n    vdd       vdd   pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ NAND pull-up
Ngd3   dn_off    dn        dn_off_m  vss   nmos_lvt  l=20n nfin=3   asej=1.377e-15 adej=2.754e-15 psej=102n   pdej=285n   $ NAND stack
Ngd4   dn_off_m  hold_n    vss       vss   nmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=1.377e-15 psej=285n   pdej=102n   $ NAND stack

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* Each bit steers through its own pair with one fin per unit, as the replica
* does, so the switch drop per unit is the replica's at every code.
Nsu4a  vctrl     up_on_n   src4b     vdd   pmos_slvt l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ one fin per unit
Nsu4b  dump      up_off_n  src4b     vdd   pmos_slvt l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ one fin per unit
Nsd4a  vctrl     dn_on     snk4b     vss   nmos_slvt l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ one fin per unit
Nsd4b  dump      dn_off    snk4b     vss   nmos_slvt l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ one fin per unit
Nsu3a  vctrl     up_on_n   src3b     vdd   pmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ one fin per unit
Nsu3b  dump      up_off_n  src3b     vdd   pmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ one fin per unit
Nsd3a  vctrl     dn_on     snk3b     vss   nmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ one fin per unit
Nsd3b  dump      dn_off    snk3b     vss   nmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ one fin per unit
Nsu2a  vctrl     up_on_n   src2b     vdd   pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n   $ one fin per unit
Nsu2b  dump      up_off_n  src2b     vdd   pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n   $ one fin per unit
Nsd2a  vctrl     dn_on     snk2b     vss   nmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n   $ one fin per unit
Nsd2b  dump      dn_off    snk2b     vss   nmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n   $ one fin per unit
Nsu1a  vctrl     up_on_n   src1b     vdd   pmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ one fin per unit
Nsu1b  dump      up_off_n  src1b     vdd   pmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ one fin per unit
Nsd1a  vctrl     dn_on     snk1b     vss   nmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ one fin per unit
Nsd1b  dump      dn_off    snk1b     vss   nmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ one fin per unit
Nsu0a  vctrl     up_on_n   src0b     vdd   pmos_slvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ one fin per unit
Nsu0b  dump      up_off_n  src0b     vdd   pmos_slvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ one fin per unit
Nsd0a  vctrl     dn_on     snk0b     vss   nmos_slvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ one fin per unit
Nsd0b  dump      dn_off    snk0b     vss   nmos_slvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ one fin per unit

* ----------------------------------------------------------------------------
* Force ladder
* ----------------------------------------------------------------------------
* The ladder stays on. A switch at its foot would need hundreds of fins to
* keep the taps within 0.5% of their ratios against an 8k ladder.
Rl3    vdd       tap_hi    {3.2k*rscale}                 $ top to 0.60 vdd, 87 uA at tt
Rl2    tap_hi    tap_mid   {0.8k*rscale}                 $ 0.60 to 0.50 vdd
Rl1    tap_mid   tap_lo    {0.8k*rscale}                 $ 0.50 to 0.40 vdd
Rl0    tap_lo    vss       {3.2k*rscale}                 $ 0.40 vdd to vss, taps near 2k

Nfli   force_lo_n  force_lo  vdd     vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ select inverter
Nflj   force_lo_n  force_lo  vss     vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ select inverter
Nfln   vctrl     force_lo    tap_lo  vss   nmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n   $ gate, near 600 ohm on
Nflp   vctrl     force_lo_n  tap_lo  vdd   pmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n   $ gate, near 600 ohm on

Nfmi   force_mid_n force_mid vdd     vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ select inverter
Nfmj   force_mid_n force_mid vss     vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ select inverter
Nfmn   vctrl     force_mid   tap_mid vss   nmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n   $ gate, near 600 ohm on
Nfmp   vctrl     force_mid_n tap_mid vdd   pmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n   $ gate, near 600 ohm on

Nfhi   force_hi_n  force_hi  vdd     vdd   pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ select inverter
Nfhj   force_hi_n  force_hi  vss     vss   nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ select inverter
Nfhn   vctrl     force_hi    tap_hi  vss   nmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n   $ gate, near 600 ohm on
Nfhp   vctrl     force_hi_n  tap_hi  vdd   pmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n   $ gate, near 600 ohm on

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw01   half         vss  {cwire}
Cw02   setpoint     vss  {cwire}
Cw03   master       vss  {cwire}
Cx25   master_1     vss  {cwire}
Cx26   master_2     vss  {cwire}
Cx27   master_s     vss  {cwire}
Cw04   vbp          vss  {cwire}
Cw05   amp_tail     vss  {cwire}
Cw06   amp_left     vss  {cwire}
Cw07   tail_mid     vss  {cwire}
Cw08   vbn_tail     vss  {cwire}
Cw09   tail_low     vss  {cwire}
Cw10   rep_pm       vss  {cwire}
Cw11   rep_p        vss  {cwire}
Cw12   replica      vss  {cwire}
Cw13   rep_n        vss  {cwire}
Cw14   vbn          vss  {cwire}
Cw15   rep_nm       vss  {cwire}
Cw16   match_nt1    vss  {cwire}
Cw17   match_nt     vss  {cwire}
Cw18   match_nl     vss  {cwire}
Cw19   vctrl        vss  {cwire}
Cw20   match_pt1    vss  {cwire}
Cw21   match_pt     vss  {cwire}
Cw22   match_pl     vss  {cwire}
Cw23   buf_nt1      vss  {cwire}
Cw24   buf_nt       vss  {cwire}
Cw25   buf_nl       vss  {cwire}
Cw26   dump         vss  {cwire}
Cw27   buf_pt1      vss  {cwire}
Cw28   buf_pt       vss  {cwire}
Cw29   buf_pl       vss  {cwire}
Cw30   trim4_n      vss  {cwire}
Cw31   trim4        vss  {cwire}
Cw32   gp4          vss  {cwire}
Cw33   gn4          vss  {cwire}
Cw34   trim3_n      vss  {cwire}
Cw35   trim3        vss  {cwire}
Cw36   gp3          vss  {cwire}
Cw37   gn3          vss  {cwire}
Cw38   trim2_n      vss  {cwire}
Cw39   trim2        vss  {cwire}
Cw40   gp2          vss  {cwire}
Cw41   gn2          vss  {cwire}
Cw42   trim1_n      vss  {cwire}
Cw43   trim1        vss  {cwire}
Cw44   gp1          vss  {cwire}
Cw45   gn1          vss  {cwire}
Cw46   trim0_n      vss  {cwire}
Cw47   trim0        vss  {cwire}
Cw48   gp0          vss  {cwire}
Cw49   gn0          vss  {cwire}
Cw50   src4         vss  {cwire}
Cws4   src4b        vss  {cwire}
Cws3   src3b        vss  {cwire}
Cws2   src2b        vss  {cwire}
Cws1   src1b        vss  {cwire}
Cws0   src0b        vss  {cwire}
Cw52   src3         vss  {cwire}
Cw53   src2         vss  {cwire}
Cw54   src1         vss  {cwire}
Cw55   src0         vss  {cwire}
Cw56   snk4         vss  {cwire}
Cwk4   snk4b        vss  {cwire}
Cwk3   snk3b        vss  {cwire}
Cwk2   snk2b        vss  {cwire}
Cwk1   snk1b        vss  {cwire}
Cwk0   snk0b        vss  {cwire}
Cw58   snk3         vss  {cwire}
Cw59   snk2         vss  {cwire}
Cw60   snk1         vss  {cwire}
Cw61   snk0         vss  {cwire}
Cw62   hold_n       vss  {cwire}
Cw63   hold         vss  {cwire}
Cw64   up_on_n      vss  {cwire}
Cw65   up           vss  {cwire}
Cw66   up_on_m      vss  {cwire}
Cw67   up_off_m     vss  {cwire}
Cw68   up_off_n     vss  {cwire}
Cw69   upb          vss  {cwire}
Cw70   dn_on_m      vss  {cwire}
Cw71   dn_on        vss  {cwire}
Cw72   dnb          vss  {cwire}
Cw73   dn_off       vss  {cwire}
Cw74   dn           vss  {cwire}
Cw75   dn_off_m     vss  {cwire}
Cw77   tap_hi       vss  {cwire}
Cw78   tap_mid      vss  {cwire}
Cw79   tap_lo       vss  {cwire}
Cw81   force_lo_n   vss  {cwire}
Cw82   force_lo     vss  {cwire}
Cw83   force_mid_n  vss  {cwire}
Cw84   force_mid    vss  {cwire}
Cw85   force_hi_n   vss  {cwire}
Cw86   force_hi     vss  {cwire}
Cw87   amp_lm       vss  {cwire}
Cw88   amp_rm       vss  {cwire}
Cw92   amp_ln       vss  {cwire}
Cw93   amp_rn       vss  {cwire}
Cw94   match_ml     vss  {cwire}
Cw95   match_mr     vss  {cwire}
Cw96   match_sl     vss  {cwire}
Cw97   match_sr     vss  {cwire}
Cx01   rep_pm_1     vss  {cwire}
Cx02   rep_pm_2     vss  {cwire}
Cx03   rep_nm_1     vss  {cwire}
Cx04   rep_nm_2     vss  {cwire}
Cx05   src4_1       vss  {cwire}
Cx06   src4_2       vss  {cwire}
Cx07   src3_1       vss  {cwire}
Cx08   src3_2       vss  {cwire}
Cx09   src2_1       vss  {cwire}
Cx10   src2_2       vss  {cwire}
Cx11   src1_1       vss  {cwire}
Cx12   src1_2       vss  {cwire}
Cx13   src0_1       vss  {cwire}
Cx14   src0_2       vss  {cwire}
Cx15   snk4_1       vss  {cwire}
Cx16   snk4_2       vss  {cwire}
Cx17   snk3_1       vss  {cwire}
Cx18   snk3_2       vss  {cwire}
Cx19   snk2_1       vss  {cwire}
Cx20   snk2_2       vss  {cwire}
Cx21   snk1_1       vss  {cwire}
Cx22   snk1_2       vss  {cwire}
Cx23   snk0_1       vss  {cwire}
Cx24   snk0_2       vss  {cwire}
.ends cp
