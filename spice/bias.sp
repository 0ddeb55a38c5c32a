* ============================================================================
* bias.sp  Beta-multiplier bias with start-up and enable
* ============================================================================
.subckt bias vdd vss en vbn vbp

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
Nenp    enb    en     vdd    vdd    pmos_lvt  l=20n nfin=1    $ logic only
Nenn    enb    en     vss    vss    nmos_lvt  l=20n nfin=1    $ logic only

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
Np1     vbn    vbp    vdd    vdd    pmos_lvt  l=40n nfin=4     $ mirror of the diode branch
Np2     vbp    vbp    vdd    vdd    pmos_lvt  l=40n nfin=4     $ diode, sets vbp
Nn1     vbn    vbn    vss    vss    nmos_lvt  l=40n nfin=4     $ diode, 1-fin mirror at vbn gives a quarter of the branch
Nn2     vbp    vbn    srs    vss    nmos_lvt  l=40n nfin=16    $ K = 4 against Nn1
Rs      srs    vss    {3k*rscale}                              $ sets the unit current

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
Nsup    su     enb    vdd    vdd    pmos_lvt  l=200n nfin=1   $ weak pull-up
Nsdn    su     vbn    vss    vss    nmos_lvt  l=20n nfin=4    $ releases start-up once vbn rises
Nsof    su     enb    vss    vss    nmos_lvt  l=20n nfin=1    $ holds start-up off while disabled
Nskick  vbp    su     vbn    vss    nmos_lvt  l=20n nfin=1    $ kicks both branches on

* ----------------------------------------------------------------------------
* Disable clamps
* ----------------------------------------------------------------------------
Noffn   vbn    enb    vss    vss    nmos_lvt  l=20n nfin=2    $ vbn to ground when disabled
Noffp   vbp    en     vdd    vdd    pmos_lvt  l=20n nfin=2    $ vbp to vdd when disabled

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cen     en     vss    {cwire}
Cenb    enb    vss    {cwire}
Cvbn    vbn    vss    {cwire}
Cvbp    vbp    vss    {cwire}
Csrs    srs    vss    {cwire}
Csu     su     vss    {cwire}
.ends bias
