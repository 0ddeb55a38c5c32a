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
Xst0    vdd vss ph3n ph3p ph2n ph2p ph0p ph0n vctrl bandb4 bandb3 bandb2 vfix
+       vbn rstb on4 on3 on2 on1 on0 vco_stage
Xst1    vdd vss ph0p ph0n ph3n ph3p ph1p ph1n vctrl bandb4 bandb3 bandb2 vfix
+       vbn rstb on4 on3 on2 on1 on0 vco_stage
Xst2    vdd vss ph1p ph1n ph0p ph0n ph2p ph2n vctrl bandb4 bandb3 bandb2 vfix
+       vbn rstb on4 on3 on2 on1 on0 vco_stage
Xst3    vdd vss ph2p ph2n ph1p ph1n ph3p ph3n vctrl bandb4 bandb3 bandb2 vfix
+       vbn rstb on4 on3 on2 on1 on0 vco_stage

* ----------------------------------------------------------------------------
* Fixed-load bias
* ----------------------------------------------------------------------------
* The fixed loads mirror the bias current through their own diode, so their
* current follows the tails' over the corners, and the kicks their gates take
* from the switching load nodes stay off vbn.
Nfixm   vfix   vbn    fixs   vss    nmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=3.672e-15 psej=136n   pdej=380n    $ the bias's unit current
Nfixs   fixs   vdd    vss    vss    nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=1.836e-15 psej=380n   pdej=136n    $ always on, stacked like the tail switches
Nfixd   vfix   vfix   vdd    vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ diode, an eighth of the bias current per fin

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* Reset opens every tail switch and pulls each negative output low, so the
* ring rests with all four stages high. Only stage 0 disagrees with its input
* at release, and one edge travels the ring in the wanted mode. rstd is
* ring_reset buffered, so the port drives one small inverter.
Nrsp    rstb   ring_reset vdd vdd  pmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ drives the four base switches
Nrsn    rstb   ring_reset vss vss  nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ base switches off in reset
Nrdp    rstd   rstb   vdd    vdd    pmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ drives the pull-downs and the bit gates
Nrdn    rstd   rstb   vss    vss    nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ buffered reset
Nr0     ph0n   rstd   vss    vss    nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n    $ pulls the negative output low in reset, twice the first ring's against the doubled loads
Nr1     ph1n   rstd   vss    vss    nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n    $ pulls the negative output low in reset
Nr2     ph2n   rstd   vss    vss    nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n    $ pulls the negative output low in reset
Nr3     ph3n   rstd   vss    vss    nmos_lvt  l=20n nfin=16  asej=7.344e-15 adej=7.344e-15 psej=544n   pdej=544n    $ pulls the negative output low in reset

* ----------------------------------------------------------------------------
* Band switches
* ----------------------------------------------------------------------------
* The inverted bits switch the load branches inside the stages, and a NOR of
* each inverted bit with the reset drives its tail switches. The NORs give
* about one pull-up fin per 60 fins of switch gate, like the base switches'
* inverter, so every branch turns on together at the release.
Nib4p   bandb4 band4  vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 4 load switches and NOR
Nib4n   bandb4 band4  vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 4 load switches and NOR
Nob4a   ob4    bandb4 vdd    vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ NOR pull-up for 256 switch fins
Nob4b   on4    rstd   ob4    vdd    pmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n    $ NOR pull-up
Nob4c   on4    bandb4 vss    vss    nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ NOR pull-down
Nob4d   on4    rstd   vss    vss    nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n    $ NOR pull-down

Nib3p   bandb3 band3  vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 3 load switches and NOR
Nib3n   bandb3 band3  vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 3 load switches and NOR
Nob3a   ob3    bandb3 vdd    vdd    pmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=1.836e-15 psej=380n   pdej=136n    $ NOR pull-up for 128 switch fins
Nob3b   on3    rstd   ob3    vdd    pmos_lvt  l=20n nfin=4   asej=1.836e-15 adej=3.672e-15 psej=136n   pdej=380n    $ NOR pull-up
Nob3c   on3    bandb3 vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ NOR pull-down
Nob3d   on3    rstd   vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ NOR pull-down

Nib2p   bandb2 band2  vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 2 load switches and NOR
Nib2n   bandb2 band2  vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n    $ bit 2 load switches and NOR
Nob2a   ob2    bandb2 vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n     $ NOR pull-up for 64 switch fins
Nob2b   on2    rstd   ob2    vdd    pmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n    $ NOR pull-up
Nob2c   on2    bandb2 vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ NOR pull-down
Nob2d   on2    rstd   vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ NOR pull-down

Nib1p   bandb1 band1  vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ logic only
Nib1n   bandb1 band1  vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ logic only
Nob1a   ob1    bandb1 vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n     $ NOR pull-up for 32 switch fins
Nob1b   on1    rstd   ob1    vdd    pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n     $ NOR pull-up
Nob1c   on1    bandb1 vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ NOR pull-down
Nob1d   on1    rstd   vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ NOR pull-down

Nib0p   bandb0 band0  vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ logic only
Nib0n   bandb0 band0  vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ logic only
Nob0a   ob0    bandb0 vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n     $ NOR pull-up for 16 switch fins
Nob0b   on0    rstd   ob0    vdd    pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n     $ NOR pull-up
Nob0c   on0    bandb0 vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ NOR pull-down
Nob0d   on0    rstd   vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n     $ NOR pull-down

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
Crstd       rstd       vss    {cwire}
Cfixs       fixs       vss    {cwire}
Cbandb4     bandb4     vss    {cwire}
Cbandb3     bandb3     vss    {cwire}
Cbandb2     bandb2     vss    {cwire}
Cbandb1     bandb1     vss    {cwire}
Cbandb0     bandb0     vss    {cwire}
Con4        on4        vss    {cwire}
Cob4        ob4        vss    {cwire}
Con3        on3        vss    {cwire}
Cob3        ob3        vss    {cwire}
Con2        on2        vss    {cwire}
Cob2        ob2        vss    {cwire}
Con1        on1        vss    {cwire}
Cob1        ob1        vss    {cwire}
Con0        on0        vss    {cwire}
Cob0        ob0        vss    {cwire}
.ends vco
