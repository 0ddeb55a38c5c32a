* ============================================================================
* vco_stage.sp  Saturated multiple-pass ring stage with banked tail
* ============================================================================
.subckt vco_stage vdd vss inp inn auxp auxn outp outn vctrl sw4 sw3 sw2 vfix
+ vbn onbase on4 on3 on2 on1 on0

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
* Every fin count of the stage is twice that of the first ring. Current and
* node capacitance scale together, so the frequency holds while the ring's
* phase noise falls by about 3 dB.
Nmainp  outn   inp    tail   vss    nmos_slvt l=20n nfin=192 asej=8.813e-14 adej=8.813e-14 psej=6528n  pdej=6528n   $ main pair, low vt for headroom at ss
Nmainn  outp   inn    tail   vss    nmos_slvt l=20n nfin=192 asej=8.813e-14 adej=8.813e-14 psej=6528n  pdej=6528n   $ main pair
Nauxp   outn   auxp   tail   vss    nmos_slvt l=20n nfin=64  asej=2.938e-14 adej=2.938e-14 psej=2176n  pdej=2176n   $ feed-forward pair at a third of the main pair
Nauxn   outp   auxn   tail   vss    nmos_slvt l=20n nfin=64  asej=2.938e-14 adej=2.938e-14 psej=2176n  pdej=2176n   $ feed-forward pair

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Nlatp   outp   outn   vdd    vdd    pmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n    $ regeneration, eight fins bunched the phases on band 0 at vctrl above 0.6 V
Nlatn   outn   outp   vdd    vdd    pmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n    $ cross-coupled pair

* Each load branch is a tuning device at vctrl and a fixed device at vfix,
* joined over a switch to the output. Bits 4 to 2 switch in load in step with
* their tail current, so the ratio of load to tail stays near the same over
* the bands. Bits 1 and 0 add too little to switch, and their mean sits in the
* base branch. A switch gate at 0 turns its branch on.
* The fixed devices hold the fine range near +-10% at tt. Bit 2 carries six
* fixed fins and each higher bit about twice the one below, which keeps the
* frequency step at every fourth band, where the switched load changes, small
* enough for 40% band overlap at ss.
Nlbp    lbp    vctrl  vdd    vdd    pmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ base tuning, low vt keeps it on at vctrl 0.45 V and ss
Nfbp    lbp    vfix   vdd    vdd    pmos_lvt  l=20n nfin=12  asej=5.508e-15 adej=5.508e-15 psej=408n   pdej=408n    $ base fixed, 16 fins left bands 0 and 1 at ff, 0.665 V and 125 C only 28% overlap
Nlbsp   outp   vss    lbp    vdd    pmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ always on, gives the base the shape of the switched branches
Nlbn    lbn    vctrl  vdd    vdd    pmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ base tuning
Nfbn    lbn    vfix   vdd    vdd    pmos_lvt  l=20n nfin=12  asej=5.508e-15 adej=5.508e-15 psej=408n   pdej=408n    $ base fixed
Nlbsn   outn   vss    lbn    vdd    pmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ always on
Nl4p    l4p    vctrl  vdd    vdd    pmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ bit 4 tuning, tail 64 against base 56
Nf4p    l4p    vfix   vdd    vdd    pmos_lvt  l=20n nfin=28  asej=1.285e-14 adej=1.285e-14 psej=952n   pdej=952n    $ bit 4 fixed
Ns4p    outp   sw4    l4p    vdd    pmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ bit 4 switch
Nl4n    l4n    vctrl  vdd    vdd    pmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ bit 4 tuning
Nf4n    l4n    vfix   vdd    vdd    pmos_lvt  l=20n nfin=28  asej=1.285e-14 adej=1.285e-14 psej=952n   pdej=952n    $ bit 4 fixed
Ns4n    outn   sw4    l4n    vdd    pmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ bit 4 switch
Nl3p    l3p    vctrl  vdd    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ bit 3 tuning, half of bit 4
Nf3p    l3p    vfix   vdd    vdd    pmos_lvt  l=20n nfin=14  asej=6.426e-15 adej=6.426e-15 psej=476n   pdej=476n    $ bit 3 fixed
Ns3p    outp   sw3    l3p    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ bit 3 switch
Nl3n    l3n    vctrl  vdd    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ bit 3 tuning
Nf3n    l3n    vfix   vdd    vdd    pmos_lvt  l=20n nfin=14  asej=6.426e-15 adej=6.426e-15 psej=476n   pdej=476n    $ bit 3 fixed
Ns3n    outn   sw3    l3n    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ bit 3 switch
Nl2p    l2p    vctrl  vdd    vdd    pmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 2 tuning, two fins are the finest step
Nf2p    l2p    vfix   vdd    vdd    pmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n    $ bit 2 fixed
Ns2p    outp   sw2    l2p    vdd    pmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 2 switch
Nl2n    l2n    vctrl  vdd    vdd    pmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 2 tuning
Nf2n    l2n    vfix   vdd    vdd    pmos_lvt  l=20n nfin=6   asej=2.754e-15 adej=2.754e-15 psej=204n   pdej=204n    $ bit 2 fixed
Ns2n    outn   sw2    l2n    vdd    pmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 2 switch

* The floor loads at full gate drive follow the cross-coupled pair over the
* corners. Without them the low bands at ff bunched their phases once vctrl
* passed 0.5 V and the tuning devices were off.
Nfixp   outp   vss    vdd    vdd    pmos_sram l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ floor load, weakest flavour
Nfixn   outn   vss    vdd    vdd    pmos_sram l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ floor load

* ----------------------------------------------------------------------------
* Node capacitance
* ----------------------------------------------------------------------------
* Without added capacitance the stage runs near 20 GHz and ignores its tail.
* These gate capacitors slow each output until the tail current sets the
* slew, so the band code moves the frequency.
Ncapp   vss    outp   vss    vss    nmos_lvt  l=20n nfin=1040 asej=4.774e-13 adej=4.774e-13 psej=35.36u pdej=35.36u  $ node capacitance, 4 GHz near band 16 at tt
Ncapn   vss    outn   vss    vss    nmos_lvt  l=20n nfin=1040 asej=4.774e-13 adej=4.774e-13 psej=35.36u pdej=35.36u  $ node capacitance, 4 GHz near band 16 at tt

* ----------------------------------------------------------------------------
* Banked tail
* ----------------------------------------------------------------------------
* Every mirror gate sits on vbn for good, and a switch at its source turns the
* branch on. A band switch then moves no gate charge onto the filtered vbn.
* Each switch has its mirror's fins, like the one under the bias's output
* diode, so the mirror ratio holds.
Ntbase  tail   vbn    sbase  vss    nmos_lvt  l=20n nfin=56  asej=2.570e-14 adej=2.570e-14 psej=1904n  pdej=1904n   $ base current
Nsbase  sbase  onbase vss    vss    nmos_lvt  l=20n nfin=56  asej=2.570e-14 adej=2.570e-14 psej=1904n  pdej=1904n   $ base switch, open in reset
Ntb4    tail   vbn    s4     vss    nmos_lvt  l=20n nfin=64  asej=2.938e-14 adej=2.938e-14 psej=2176n  pdej=2176n   $ band bit 4
Nsb4    s4     on4    vss    vss    nmos_lvt  l=20n nfin=64  asej=2.938e-14 adej=2.938e-14 psej=2176n  pdej=2176n   $ bit 4 switch
Ntb3    tail   vbn    s3     vss    nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n   $ band bit 3
Nsb3    s3     on3    vss    vss    nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n   $ bit 3 switch
Ntb2    tail   vbn    s2     vss    nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n    $ band bit 2
Nsb2    s2     on2    vss    vss    nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n    $ bit 2 switch
Ntb1    tail   vbn    s1     vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ band bit 1
Nsb1    s1     on1    vss    vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ bit 1 switch
Ntb0    tail   vbn    s0     vss    nmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=3.672e-15 psej=136n   pdej=380n    $ band bit 0
Nsb0    s0     on0    vss    vss    nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=1.836e-15 psej=380n   pdej=136n    $ bit 0 switch

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Ctail   tail   vss    {cwire}
Clbp    lbp    vss    {cwire}
Clbn    lbn    vss    {cwire}
Cl4p    l4p    vss    {cwire}
Cl4n    l4n    vss    {cwire}
Cl3p    l3p    vss    {cwire}
Cl3n    l3n    vss    {cwire}
Cl2p    l2p    vss    {cwire}
Cl2n    l2n    vss    {cwire}
Csbase  sbase  vss    {cwire}
Cs4     s4     vss    {cwire}
Cs3     s3     vss    {cwire}
Cs2     s2     vss    {cwire}
Cs1     s1     vss    {cwire}
Cs0     s0     vss    {cwire}
.ends vco_stage
