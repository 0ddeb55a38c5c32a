* ============================================================================
* bias.sp  Beta-multiplier bias with start-up and enable
* ============================================================================
.subckt bias vdd vss en vbn vbp

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
Np1a    p1     vbp    vdd    vdd    pmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=1.836e-15 psej=380n   pdej=136n  $ mirror of the diode branch, stacked for output resistance
Np1b    core   vbp    p1     vdd    pmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=3.672e-15 psej=136n   pdej=380n  $ mirror of the diode branch
Np2a    p2     vbp    vdd    vdd    pmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=1.836e-15 psej=380n   pdej=136n  $ diode, stacked like the mirror
Np2b    vbp    vbp    p2     vdd    pmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=3.672e-15 psej=136n   pdej=380n  $ diode, sets vbp
Nn1     core   core   vss    vss    nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n  $ diode, unit current
Nn2     vbp    core   srs    vss    nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n  $ K = 4 against Nn1
Rs      srs    vss    {2.7k*rscale}                              $ sets the unit current

* ----------------------------------------------------------------------------
* Output diode
* ----------------------------------------------------------------------------
* The ring's tails hang on vbn, and each step of vctrl or the band kicks it
* through their gate-drain capacitance. A diode outside the multiplier's
* positive-feedback loop settles such a kick within 0.1 ns, where the loop
* itself took 0.5 ns.
Np3a    p3     vbp    vdd    vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n  $ twice the unit current
Np3b    vbn    vbp    p3     vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n  $ stacked like Np1
Nn3     vbn    vbn    vss    vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n  $ diode at Nn1's density, single like the ring tails

* ----------------------------------------------------------------------------
* Start-up and disable
* ----------------------------------------------------------------------------
* en drives every gate here, so the block needs no enable inverter. Once
* disabled, Noffp shuts the mirrors and the diodes empty core and vbn.
Nsup    vdd    en     su     vss    nmos_sram l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ weak pull-up while enabled, the weakest flavour
Nsdn    su     core   vss    vss    nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n  $ releases start-up once core rises, beats Nsup at ff
Nsdis   su     en     vss    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ holds start-up low while disabled
Nskick  vbp    su     core   vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ kicks both branches on
Noffp   vbp    en     vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ vbp to vdd when disabled

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cen     en     vss    {cwire}
Cvbn    vbn    vss    {cwire}
Ccore   core   vss    {cwire}
Cp3     p3     vss    {cwire}
Cvbp    vbp    vss    {cwire}
Csrs    srs    vss    {cwire}
Csu     su     vss    {cwire}
Cp1     p1     vss    {cwire}
Cp2     p2     vss    {cwire}
.ends bias
