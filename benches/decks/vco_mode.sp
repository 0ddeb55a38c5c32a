vco_mode  VCO started from the unwanted-mode pattern
* ============================================================================
* vco_mode.sp  VCO started from the unwanted mode's phase pattern
* ============================================================================
.include header.spice
.include cells.spice
.include top.spice

* ============================================================================
* Operating point
* ============================================================================
.param b4=1    $ set by the bench
.param b3=0    $ set by the bench
.param b2=0    $ set by the bench
.param b1=0    $ set by the bench
.param b0=0    $ set by the bench
.param vtune=0.325    $ set by the bench
.param tmax=4p        $ set by the bench
.param sparse=0       $ set by the bench
.csparam sparse = {sparse}

* ============================================================================
* Supplies and bias
* ============================================================================
Vddv    vddv   0      {vdd}
Vddl    vddl   0      {vdd}
Xbias   vddl   0      en     vbn    vbp    bias

* ============================================================================
* Control inputs
* ============================================================================
Vtune   vsrc   0      {vtune}
Rtune   vsrc   vctrl  {1k*rscale}

Ven     enin   0      0
Nenp    en     enin   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nenn    en     enin   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

Vrst    rstin  0      {vdd}
Nrstp   rst    rstin  vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nrstn   rst    rstin  0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

Vb4     b4in   0      {vdd*(1-b4)}
Vb3     b3in   0      {vdd*(1-b3)}
Vb2     b2in   0      {vdd*(1-b2)}
Vb1     b1in   0      {vdd*(1-b1)}
Vb0     b0in   0      {vdd*(1-b0)}
Nb4p    band4  b4in   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb4n    band4  b4in   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb3p    band3  b3in   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb3n    band3  b3in   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb2p    band2  b2in   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb2n    band2  b2in   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb1p    band1  b1in   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb1n    band1  b1in   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb0p    band0  b0in   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb0n    band0  b0in   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

* ============================================================================
* Oscillator
* ============================================================================
Xvco    vddv   0      vctrl  band4  band3  band2  band1  band0  rst    vbn
+       ph0p   ph0n   ph1p   ph1n   ph2p   ph2n   ph3p   ph3n   vco

* ============================================================================
* Ring buffers
* ============================================================================
* Every phase sees the top's load: one buffer input and its 4 um of route.
Xbuf0   vddv   0      ph0p   ph0n   out0   d2s
Xbuf1   vddv   0      ph1p   ph1n   out1   d2s
Xbuf2   vddv   0      ph2p   ph2n   out2   d2s
Xbuf3   vddv   0      ph3p   ph3n   out3   d2s
Cout0   out0   0      0.5f
Cout1   out1   0      0.5f
Cout2   out2   0      0.5f
Cout3   out3   0      0.5f
Cw0p    ph0p   0      {4*cwire}
Cw0n    ph0n   0      {4*cwire}
Cw1p    ph1p   0      {4*cwire}
Cw1n    ph1n   0      {4*cwire}
Cw2p    ph2p   0      {4*cwire}
Cw2n    ph2n   0      {4*cwire}
Cw3p    ph3p   0      {4*cwire}
Cw3n    ph3n   0      {4*cwire}

* ============================================================================
* Unwanted-mode start
* ============================================================================
* The operating point holds the eight ring nodes at one instant of the
* unwanted mode, in which each stage lags the one before by 0.375 cycle.
* Stage k's differential level is sin(112.5 - 135 k degrees), none of them
* zero, about the ring's common mode. Reset stays low.
.param vcm = {0.52*vdd}
.param amp = {0.30*vdd}
.ic v(ph0p)={vcm+0.924*amp} v(ph0n)={vcm-0.924*amp}
.ic v(ph1p)={vcm-0.383*amp} v(ph1n)={vcm+0.383*amp}
.ic v(ph2p)={vcm-0.383*amp} v(ph2n)={vcm+0.383*amp}
.ic v(ph3p)={vcm+0.924*amp} v(ph3n)={vcm-0.924*amp}

* ============================================================================
* Analysis
* ============================================================================
* The bench reads the frequency and the stage-1 lag of the last 3 ns from
* mode.dat: 0.375 cycle if the unwanted mode holds, 0.125 if the ring fell
* back into the wanted one.
* KLU gives the same time points as Sparse on this deck at about a fifth
* less CPU (doc/notes/blocks-bench-cost.md).
.options method=trap klu
.tran 1p 8n 0 {tmax}
.save v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) v(vctrl)
.control
if sparse > 0
  option sparse
end
run
set wr_singlescale
set wr_vecnames
wrdata mode.dat v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) v(vctrl)
.endc
.end
