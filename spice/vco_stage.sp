* ============================================================================
* vco_stage.sp  Saturated multiple-pass ring stage with banked tail
* ============================================================================
.subckt vco_stage vdd vss inp inn auxp auxn outp outn vctrl sw4 sw3 sw2 vfix
+ gbase g4 g3 g2 g1 g0

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
Nmainp  outn   inp    tail   vss    nmos_slvt l=20n nfin=96  asej=4.406e-14 adej=4.406e-14 psej=3264n  pdej=3264n   $ main pair, low vt for headroom at ss
Nmainn  outp   inn    tail   vss    nmos_slvt l=20n nfin=96  asej=4.406e-14 adej=4.406e-14 psej=3264n  pdej=3264n   $ main pair
Nauxp   outn   auxp   tail   vss    nmos_slvt l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n   $ feed-forward pair at a third of the main pair
Nauxn   outp   auxn   tail   vss    nmos_slvt l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n   $ feed-forward pair

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Nlatp   outp   outn   vdd    vdd    pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n    $ regeneration, four fins bunched the phases on band 0 at vctrl above 0.6 V
Nlatn   outn   outp   vdd    vdd    pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n    $ cross-coupled pair

* Each load branch is a tuning device at vctrl and a fixed device at vfix,
* joined over a switch to the output. Bits 4 to 2 switch in load in step with
* their tail current, so the ratio of load to tail stays near the same over
* the bands. Bits 1 and 0 add too little to switch, and their mean sits in the
* base branch. A switch gate at 0 turns its branch on.
* The fixed devices hold the fine range near +-9% at tt. Bit 2 carries three
* fixed fins and each higher bit about twice the one below, which keeps the
* frequency step at every fourth band, where the switched load changes, small
* enough for 40% band overlap at ss.
Nlbp    lbp    vctrl  vdd    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ base tuning, low vt keeps it on at vctrl 0.45 V and ss
Nfbp    lbp    vfix   vdd    vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ base fixed, twice the tuning fins beside the floor load
Nlbsp   outp   vss    lbp    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ always on, gives the base the shape of the switched branches
Nlbn    lbn    vctrl  vdd    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ base tuning
Nfbn    lbn    vfix   vdd    vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ base fixed
Nlbsn   outn   vss    lbn    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ always on
Nl4p    l4p    vctrl  vdd    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ bit 4 tuning, tail 32 against base 28
Nf4p    l4p    vfix   vdd    vdd    pmos_lvt  l=20n nfin=14  asej=6.426e-15 adej=6.426e-15 psej=476n   pdej=476n    $ bit 4 fixed
Ns4p    outp   sw4    l4p    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ bit 4 switch
Nl4n    l4n    vctrl  vdd    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ bit 4 tuning
Nf4n    l4n    vfix   vdd    vdd    pmos_lvt  l=20n nfin=14  asej=6.426e-15 adej=6.426e-15 psej=476n   pdej=476n    $ bit 4 fixed
Ns4n    outn   sw4    l4n    vdd    pmos_slvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ bit 4 switch
Nl3p    l3p    vctrl  vdd    vdd    pmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 3 tuning, half of bit 4
Nf3p    l3p    vfix   vdd    vdd    pmos_lvt  l=20n nfin=7   asej=3.213e-15 adej=3.213e-15 psej=238n   pdej=238n    $ bit 3 fixed
Ns3p    outp   sw3    l3p    vdd    pmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 3 switch
Nl3n    l3n    vctrl  vdd    vdd    pmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 3 tuning
Nf3n    l3n    vfix   vdd    vdd    pmos_lvt  l=20n nfin=7   asej=3.213e-15 adej=3.213e-15 psej=238n   pdej=238n    $ bit 3 fixed
Ns3n    outn   sw3    l3n    vdd    pmos_slvt l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 3 switch
Nl2p    l2p    vctrl  vdd    vdd    pmos_slvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ bit 2 tuning, one fin is the finest step
Nf2p    l2p    vfix   vdd    vdd    pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n    $ bit 2 fixed
Ns2p    outp   sw2    l2p    vdd    pmos_slvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ bit 2 switch
Nl2n    l2n    vctrl  vdd    vdd    pmos_slvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ bit 2 tuning
Nf2n    l2n    vfix   vdd    vdd    pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n    $ bit 2 fixed
Ns2n    outn   sw2    l2n    vdd    pmos_slvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ bit 2 switch

* The floor loads at full gate drive follow the cross-coupled pair over the
* corners. Without them the low bands at ff bunched their phases once vctrl
* passed 0.5 V and the tuning devices were off.
Nfixp   outp   vss    vdd    vdd    pmos_sram l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ floor load, weakest flavour
Nfixn   outn   vss    vdd    vdd    pmos_sram l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ floor load

* ----------------------------------------------------------------------------
* Node capacitance
* ----------------------------------------------------------------------------
* Without added capacitance the stage runs near 20 GHz and ignores its tail.
* These gate capacitors slow each output until the tail current sets the
* slew, so the band code moves the frequency.
Ncapp   vss    outp   vss    vss    nmos_lvt  l=20n nfin=520 asej=2.387e-13 adej=2.387e-13 psej=17.68u pdej=17.68u  $ node capacitance, 4 GHz near band 13 at tt
Ncapn   vss    outn   vss    vss    nmos_lvt  l=20n nfin=520 asej=2.387e-13 adej=2.387e-13 psej=17.68u pdej=17.68u  $ node capacitance, 4 GHz near band 13 at tt

* ----------------------------------------------------------------------------
* Banked tail
* ----------------------------------------------------------------------------
Ntbase  tail   gbase  vss    vss    nmos_lvt  l=20n nfin=28  asej=1.285e-14 adej=1.285e-14 psej=952n   pdej=952n    $ base current, single device like the bias diode it mirrors
Ntb4    tail   g4     vss    vss    nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n   $ band bit 4
Ntb3    tail   g3     vss    vss    nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n    $ band bit 3
Ntb2    tail   g2     vss    vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ band bit 2
Ntb1    tail   g1     vss    vss    nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ band bit 1
Ntb0    tail   g0     vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ band bit 0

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
.ends vco_stage
