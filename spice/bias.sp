* ============================================================================
* bias.sp  Beta-multiplier bias with start-up and enable
* ============================================================================
.subckt bias vdd vss en vbn vbp

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* Ncas holds the drain of Nn2 near one gate voltage, so that vbp no longer
* moves Nn2's threshold with the supply. Rs keeps the multiplier near weak
* inversion, where it follows the supply least.
Np1a    p1     vbp    vdd    vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ mirror of the diode branch, stacked for output resistance
Np1b    core   vbp    p1     vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ mirror of the diode branch
Np2a    p2     vbp    vdd    vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ diode, stacked like the mirror
Np2b    vbp    vbp    p2     vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ diode, sets vbp
Nn1     core   core   vss    vss    nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n   $ diode, unit current
Ncas    vbp    core   n2c    vss    nmos_slvt l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ cascode of Nn2
Nn2     n2c    core   srs    vss    nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ K = 4 against Nn1
Rs      srs    vss    {6.5k*rscale}                              $ sets the unit current

* ----------------------------------------------------------------------------
* Temperature compensation
* ----------------------------------------------------------------------------
* The multiplier's current rises by about 80% from -40 to 125 C. Nc2 holds
* the gate voltage of Nc1 across Rc, and Nc1 runs at a low density, so this
* current falls by about 35% over the same range. Both are summed at the
* output diode in the ratio that holds the output flattest.
Np4     fb     vbp    vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ feeds Nc1 from the multiplier, so no second start-up
Nc1     fb     ca     vss    vss    nmos_lvt  l=20n nfin=32  asej=1.469e-14 adej=1.469e-14 psej=1088n  pdej=1088n  $ weak inversion, sets the voltage across Rc
Nc2     pc     fb     ca     vss    nmos_slvt l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ follower that closes the loop around Nc1
Rc      ca     vss    {14k*rscale}                               $ sets the falling current
Npca    pcm    pc     vdd    vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ diode of the falling current, stacked for output resistance
Npcb    pc     pc     pcm    vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ diode of the falling current
Noffc   pc     en     vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ pc to vdd when disabled

* ----------------------------------------------------------------------------
* Output diode
* ----------------------------------------------------------------------------
* Nsw3 repeats the source switch of every ring tail, with the same fins as
* Nn3, so that the tails still mirror Nn3's current one to one per fin.
Np3a    p3     vbp    vdd    vdd    pmos_lvt  l=20n nfin=23  asej=1.056e-14 adej=1.056e-14 psej=782n   pdej=782n   $ multiplier share of the output
Np3b    vbnd   vbp    p3     vdd    pmos_lvt  l=20n nfin=23  asej=1.056e-14 adej=1.056e-14 psej=782n   pdej=782n   $ stacked like Np1
Np5a    p5     pc     vdd    vdd    pmos_lvt  l=20n nfin=20  asej=9.18e-15  adej=9.18e-15  psej=680n   pdej=680n   $ falling share of the output, stacked like Npc
Np5b    vbnd   pc     p5     vdd    pmos_lvt  l=20n nfin=20  asej=9.18e-15  adej=9.18e-15  psej=680n   pdej=680n   $ falling share of the output
Nn3     vbnd   vbnd   n3     vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ diode at the tails' density, single like the ring tails
Nsw3    n3     en     vss    vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n   $ replica of the tails' source switch

* ----------------------------------------------------------------------------
* vbn filter
* ----------------------------------------------------------------------------
Rf      vbnd   vbn    {10k*rscale}                               $ corner 122 kHz with Cf, 191 kHz at ff
Cf      vbn    vss    {130p*cscale}

* ----------------------------------------------------------------------------
* Start-up and disable
* ----------------------------------------------------------------------------
* Once disabled, Noffp shuts the mirrors, Nsw3 opens and Ndis empties the
* filter through Rf. Ndis sits on the diode side of Rf, so that no switch
* hangs on the filtered node.
Nsup    vdd    en     su     vss    nmos_sram l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ weak pull-up while enabled, the weakest flavour
Nsdn    su     core   vss    vss    nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n   $ releases start-up once core rises, beats Nsup at ff
Nsdis   su     en     vss    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ holds start-up low while disabled
Nskick  vbp    su     core   vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ kicks both branches on
Noffp   vbp    en     vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ vbp to vdd when disabled
Nenp    enb    en     vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n    $ inverted enable for Ndis
Nenn    enb    en     vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Ndis    vbnd   enb    vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n   $ empties vbn through Rf when disabled

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cen     en     vss    {cwire}
Cenb    enb    vss    {cwire}
Cvbn    vbn    vss    {cwire}
Cvbnd   vbnd   vss    {cwire}
Cn3     n3     vss    {cwire}
Ccore   core   vss    {cwire}
Cp3     p3     vss    {cwire}
Cvbp    vbp    vss    {cwire}
Cn2c    n2c    vss    {cwire}
Csrs    srs    vss    {cwire}
Csu     su     vss    {cwire}
Cp1     p1     vss    {cwire}
Cp2     p2     vss    {cwire}
Cfb     fb     vss    {cwire}
Cca     ca     vss    {cwire}
Cpc     pc     vss    {cwire}
Cpcm    pcm    vss    {cwire}
Cp5     p5     vss    {cwire}
.ends bias
