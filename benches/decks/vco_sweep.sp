vco_sweep  VCO frequency over stepped band codes and control voltages
* ============================================================================
* vco_sweep.sp  VCO frequency over stepped bands and control voltages
* ============================================================================
.include header.spice
.include cells.spice
.include top.spice
.include bias.spice

* ============================================================================
* vco_sweep.sp  Stepped band and vctrl run of the ring
* ============================================================================

* ----------------------------------------------------------------------------
* Steps
* ----------------------------------------------------------------------------
* steps.spice is written into the run folder by the bench. It holds Vtune,
* the band level sources Vb4 to Vb0 and Vrst (each inverted, they drive
* inverters) as PWL waveforms, and the .tran line that ends the last step.
.include steps.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vddv    vddv   0      {vdd}
Vddl    vddl   0      {vdd}
Xbias   vddl   0      en     vbn    vbp    bias

* ----------------------------------------------------------------------------
* Control inputs
* ----------------------------------------------------------------------------
Rtune   vsrc   vctrl  {1k*rscale}

Ven     enin   0      0
Nenp    en     enin   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nenn    en     enin   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

Nrstp   rst    rstin  vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nrstn   rst    rstin  0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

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

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
Xvco    vddv   0      vctrl  band4  band3  band2  band1  band0  rst    vbn
+       ph0p   ph0n   ph1p   ph1n   ph2p   ph2n   ph3p   ph3n   vco

* ----------------------------------------------------------------------------
* Ring buffers
* ----------------------------------------------------------------------------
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

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The run starts from zero, like vco_tune.sp, because the buffers' inputs
* have no operating point at ff. The bench reads the frequency and the
* stage-1 lag of each step from sweep.dat.
* KLU gives the same time points as Sparse on this deck at about a fifth
* less CPU (doc/notes/blocks-bench-cost.md).
* vbn starts settled, since its filter takes microseconds.
.ic v(vbn)={vbn_start}
.options method=trap klu
.save v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) v(vctrl)
.control
run
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) v(vctrl)
.endc
.end
