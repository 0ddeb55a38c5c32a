* ============================================================================
* vco.sp  Four-stage (4,2,+) multiple-pass ring oscillator
* ============================================================================
.subckt vco vdd vss vctrl band4 band3 band2 band1 band0 ring_reset vbn
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Stage 0 takes stage 3 crossed to close the loop. The feed-forward pairs of
* stages 0 and 1 bridge that crossing, so they are crossed as well.
Xst0    vdd vss ph3n ph3p ph2n ph2p ph0p ph0n vctrl bandb4 bandb3 bandb2 vfix gbase g4 g3 g2 g1 g0 vco_stage
Xst1    vdd vss ph0p ph0n ph3n ph3p ph1p ph1n vctrl bandb4 bandb3 bandb2 vfix gbase g4 g3 g2 g1 g0 vco_stage
Xst2    vdd vss ph1p ph1n ph0p ph0n ph2p ph2n vctrl bandb4 bandb3 bandb2 vfix gbase g4 g3 g2 g1 g0 vco_stage
Xst3    vdd vss ph2p ph2n ph1p ph1n ph3p ph3n vctrl bandb4 bandb3 bandb2 vfix gbase g4 g3 g2 g1 g0 vco_stage

* ----------------------------------------------------------------------------
* Fixed-load bias
* ----------------------------------------------------------------------------
* The fixed loads mirror the bias current through their own diode, so their
* current follows the tails' over the corners, and the kicks their gates take
* from the switching load nodes stay off vbn.
Nfixm   vfix   vbn    vss    vss    nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ the bias's unit current
Nfixd   vfix   vfix   vdd    vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ diode, an eighth of the bias current per fin

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* Reset removes every tail current and pulls each negative output low, so the
* ring rests with all four stages high. Only stage 0 disagrees with its input
* at release, and one edge travels the ring in the wanted mode.
Nrsp    rstb   ring_reset vdd vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Nrsn    rstb   ring_reset vss vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Nr0     ph0n   ring_reset vss vss  nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pulls the negative output low in reset
Nr1     ph1n   ring_reset vss vss  nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pulls the negative output low in reset
Nr2     ph2n   ring_reset vss vss  nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pulls the negative output low in reset
Nr3     ph3n   ring_reset vss vss  nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pulls the negative output low in reset

* ----------------------------------------------------------------------------
* Band switches
* ----------------------------------------------------------------------------
* The band bits switch the gates of the tail mirrors, and the inverted bits
* switch the load branches inside the stages. The pass gates have eight fins
* so that the tail gates follow vbn within 0.1 ns after a step of vctrl. At
* two fins they took 0.5 ns, and stepped ring runs read 0.3% low.
Nbsn    gbase  rstb   vbn    vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ pass gate to the base mirror, no dc current
Nbsp    gbase  ring_reset vbn  vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n  $ pass gate to the base mirror
Nbdn    gbase  ring_reset vss  vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ removes every tail current in reset

Nib4p   bandb4 band4 vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Nib4n   bandb4 band4 vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Npb4n   g4     band4 gbase  vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pass gate to bit 4 mirrors
Npb4p   g4     bandb4 gbase vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pass gate to bit 4 mirrors
Ndb4    g4     bandb4 vss   vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n     $ bit 4 mirrors off

Nib3p   bandb3 band3 vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Nib3n   bandb3 band3 vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Npb3n   g3     band3 gbase  vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pass gate to bit 3 mirrors
Npb3p   g3     bandb3 gbase vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pass gate to bit 3 mirrors
Ndb3    g3     bandb3 vss   vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n     $ bit 3 mirrors off

Nib2p   bandb2 band2 vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Nib2n   bandb2 band2 vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Npb2n   g2     band2 gbase  vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pass gate to bit 2 mirrors
Npb2p   g2     bandb2 gbase vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pass gate to bit 2 mirrors
Ndb2    g2     bandb2 vss   vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n     $ bit 2 mirrors off

Nib1p   bandb1 band1 vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Nib1n   bandb1 band1 vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Npb1n   g1     band1 gbase  vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pass gate to bit 1 mirrors
Npb1p   g1     bandb1 gbase vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pass gate to bit 1 mirrors
Ndb1    g1     bandb1 vss   vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n     $ bit 1 mirrors off

Nib0p   bandb0 band0 vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Nib0n   bandb0 band0 vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n      $ logic only
Npb0n   g0     band0 gbase  vss    nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pass gate to bit 0 mirrors
Npb0p   g0     bandb0 gbase vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n     $ pass gate to bit 0 mirrors
Ndb0    g0     bandb0 vss   vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n     $ bit 0 mirrors off

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cvctrl      vctrl      vss    {cwire}
Cband4      band4      vss    {cwire}
Cband3      band3      vss    {cwire}
Cband2      band2      vss    {cwire}
Cband1      band1      vss    {cwire}
Cband0      band0      vss    {cwire}
Cring_reset ring_reset vss    {cwire}
Cvbn        vbn        vss    {cwire}
Cvfix       vfix       vss    {cwire}
Cph0p       ph0p       vss    {cwire}
Cph0n       ph0n       vss    {cwire}
Cph1p       ph1p       vss    {cwire}
Cph1n       ph1n       vss    {cwire}
Cph2p       ph2p       vss    {cwire}
Cph2n       ph2n       vss    {cwire}
Cph3p       ph3p       vss    {cwire}
Cph3n       ph3n       vss    {cwire}
Crstb       rstb       vss    {cwire}
Cgbase      gbase      vss    {cwire}
Cbandb4     bandb4     vss    {cwire}
Cbandb3     bandb3     vss    {cwire}
Cbandb2     bandb2     vss    {cwire}
Cbandb1     bandb1     vss    {cwire}
Cbandb0     bandb0     vss    {cwire}
Cg4         g4         vss    {cwire}
Cg3         g3         vss    {cwire}
Cg2         g2         vss    {cwire}
Cg1         g1         vss    {cwire}
Cg0         g0         vss    {cwire}
.ends vco
