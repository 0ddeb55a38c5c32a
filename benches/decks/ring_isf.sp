ring_isf  Free-running ring with injected charge or noise current
* ============================================================================
* ring_isf.sp  Free-running ring with kicks or noise currents
* ============================================================================
.include header.spice
.include cells.spice
.include top.spice
.include bias.spice

* ============================================================================
* Operating point
* ============================================================================
.param b4=0         $ set by the bench
.param b3=1         $ set by the bench
.param b2=1         $ set by the bench
.param b1=0         $ set by the bench
.param b0=0         $ set by the bench
.param vtune=0.35   $ set by the bench
.param t_stop=2.4n  $ set by the bench
.param t_start=1.2n $ set by the bench
.param t_max=1.25p  $ set by the bench
.csparam t_stop  = {t_stop}
.csparam t_start = {t_start}
.csparam t_max   = {t_max}

* ============================================================================
* Supplies and bias
* ============================================================================
* The ring core has its own supply, whose current gives the core power.
* supplies.spice holds Vddv, Vddb and Vddl, at vdd or stepped about it.
.include supplies.spice
Xbias   vddl   0      en     vbn    vbp    bias

* ============================================================================
* Control inputs
* ============================================================================
Vtune   vsrc   0      {vtune}
Rtune   vsrc   vctrl  {1k*rscale}

Ven     enin   0      0
Nenp    en     enin   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nenn    en     enin   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

Vrst    rstin  0      PULSE(0 {vdd} 0.3n 20p 20p 1 2)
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
Xbuf0   vddb   0      ph0p   ph0n   out0   d2s
Xbuf1   vddb   0      ph1p   ph1n   out1   d2s
Xbuf2   vddb   0      ph2p   ph2n   out2   d2s
Xbuf3   vddb   0      ph3p   ph3n   out3   d2s
Cout0   out0   0      {0.5f*cscale}
Cout1   out1   0      {0.5f*cscale}
Cout2   out2   0      {0.5f*cscale}
Cout3   out3   0      {0.5f*cscale}
Cw0p    ph0p   0      {4*cwire}
Cw0n    ph0n   0      {4*cwire}
Cw1p    ph1p   0      {4*cwire}
Cw1n    ph1n   0      {4*cwire}
Cw2p    ph2p   0      {4*cwire}
Cw2n    ph2n   0      {4*cwire}
Cw3p    ph3p   0      {4*cwire}
Cw3n    ph3n   0      {4*cwire}

* ============================================================================
* Injected charge or noise
* ============================================================================
* The bench writes one current source into each ring node: a train of short
* charge pulses for the impulse sensitivity, or seeded trrandom noise.
.include stimulus.spice

* ============================================================================
* Analysis
* ============================================================================
* The run starts from zero, like vco_tune.sp, because the buffers' inputs
* have no operating point at ff.
* KLU gives the same time points as Sparse on this deck at about a fifth
* less CPU (doc/notes/blocks-bench-cost.md).
.options method=trap klu
.save v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) v(vbn) i(vddv)
* vbn starts settled, since its filter takes microseconds.
.ic v(vbn)={vbn_start}
.control
tran 0.1p $&t_stop $&t_start $&t_max uic
set wr_singlescale
set wr_vecnames
* Twelve digits, since at eight a step of 0.1 fs at 88 ns printed one time
* twice at ss.
set numdgt=12
wrdata ring.dat v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) v(vbn) i(vddv)
.endc
.end
