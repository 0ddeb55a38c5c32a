* ============================================================================
* d2s.sp  Self-biased ring buffer to rail-to-rail clock
* ============================================================================
.subckt d2s vdd vss inp inn out

* ----------------------------------------------------------------------------
* Input coupling and self-biased inverters
* ----------------------------------------------------------------------------
* The inputs are AC coupled, so that the ring's common mode (0.25 to 0.55 V)
* does not matter. Each first inverter sits at its own trip point through Rf.
Ccp    inp    gp     {1.5f*cscale}  $ small ring load, the gate still swings most of the input
Ccn    inn    gn     {1.5f*cscale}  $ matches Ccp
Rfp    ap     gp     {400k*rscale}  $ bias only, a lower value loads the ring through the Miller path
Rfn    an     gn     {400k*rscale}  $ matches Rfp
Nap    ap     gp     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ gain stage, one fin keeps the ring load small
Nan    ap     gp     vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ equal fins put the trip point near vdd/2
Nbp    an     gn     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ matches Nap
Nbn    an     gn     vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ matches Nan

* ----------------------------------------------------------------------------
* Second inverters with cross-coupled pair
* ----------------------------------------------------------------------------
* The weak cross-coupled pair pulls the two sides into opposite phase, which
* rejects common-mode error and squares the edges.
Ncp    cp     ap     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ restores full swing
Ncn    cp     ap     vss    vss  nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ restores full swing
Ndp    cn     an     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ matches Ncp
Ndn    cn     an     vss    vss  nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ matches Ncn
Nxp1   cp     cn     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ weak, must not latch against the main path
Nxn1   cp     cn     vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ weak, must not latch against the main path
Nxp2   cn     cp     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ matches Nxp1
Nxn2   cn     cp     vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ matches Nxn1

* ----------------------------------------------------------------------------
* Output driver and balance load
* ----------------------------------------------------------------------------
* With the ring stopped every node above sits at its trip point, which leaves
* the prescaler clock at mid-rail and gives the operating point no solution at
* ff. Both driver stages are skewed the same way, so out rests low at DC while
* the two skews cancel on the edges.
Nsp    sk     cp     vdd    vdd  pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n  $ trip 35 mV above cp's rest level
Nsn    sk     cp     vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum, sets the skew
Nop    out    sk     vdd    vdd  pmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n  $ drives the prescaler clock gates and route
Non    out    sk     vss    vss  nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ same skew as the first driver stage
Nbalp  bal    cn     vdd    vdd  pmos_lvt  l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n  $ same load on cn as the driver puts on cp
Nbaln  bal    cn     vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ same load on cn as the driver puts on cp

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cwgp   gp     vss    {cwire}
Cwgn   gn     vss    {cwire}
Cwap   ap     vss    {cwire}
Cwan   an     vss    {cwire}
Cwcp   cp     vss    {cwire}
Cwcn   cn     vss    {cwire}
Cwbal  bal    vss    {cwire}
Cwsk   sk     vss    {cwire}
Cwinp  inp    vss    {cwire}
Cwinn  inn    vss    {cwire}
Cwout  out    vss    {cwire}
.ends d2s
