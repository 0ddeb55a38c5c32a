Bias and ring through the bias wait and a band step
* ============================================================================
* bias_step.sp  Bias start-up, ring release and a band step
* ============================================================================
.include header.spice
.include cells.spice
.include top.spice

* ============================================================================
* Sequence
* ============================================================================
.param t_enable=1n     $ set by the bench
.param t_release=1u    $ set by the bench
.param t_step=2u       $ set by the bench
.param t_stop=3u       $ set by the bench
.param b4a=0           $ set by the bench
.param b3a=1           $ set by the bench
.param b2a=1           $ set by the bench
.param b1a=1           $ set by the bench
.param b0a=1           $ set by the bench
.param b4b=1           $ set by the bench
.param b3b=0           $ set by the bench
.param b2b=0           $ set by the bench
.param b1b=0           $ set by the bench
.param b0b=0           $ set by the bench

* ============================================================================
* Supplies and bias
* ============================================================================
Vddv    vddv   0      {vdd}
Vddl    vddl   0      {vdd}
Xbias   vddl   0      en     vbn    vbp    bias

* ============================================================================
* Control inputs
* ============================================================================
* The bias is enabled at t_enable and the ring is held in reset until
* t_release, as the sequencer does through its bias wait. vctrl sits at the
* middle force level.
Vtune   vsrc   0      {0.5*vdd}
Rtune   vsrc   vctrl  {1k*rscale}

Ven     enin   0      PWL(0 {vdd} {t_enable} {vdd} {t_enable+20p} 0)
Nenp    en     enin   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nenn    en     enin   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

Vrst    rstin  0      PWL(0 0 {t_release} 0 {t_release+20p} {vdd})
Nrstp   rst    rstin  vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nrstn   rst    rstin  0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

Vb4     b4in   0      PWL(0 {vdd*(1-b4a)} {t_step} {vdd*(1-b4a)} {t_step+20p} {vdd*(1-b4b)})
Vb3     b3in   0      PWL(0 {vdd*(1-b3a)} {t_step} {vdd*(1-b3a)} {t_step+20p} {vdd*(1-b3b)})
Vb2     b2in   0      PWL(0 {vdd*(1-b2a)} {t_step} {vdd*(1-b2a)} {t_step+20p} {vdd*(1-b2b)})
Vb1     b1in   0      PWL(0 {vdd*(1-b1a)} {t_step} {vdd*(1-b1a)} {t_step+20p} {vdd*(1-b1b)})
Vb0     b0in   0      PWL(0 {vdd*(1-b0a)} {t_step} {vdd*(1-b0a)} {t_step+20p} {vdd*(1-b0b)})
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
* Analysis
* ============================================================================
* Everything starts from zero, the bias too, so the run holds the whole
* start-up of the filtered vbn. The time step is left to the truncation
* error, because a fixed limit fine enough for the ring's edges takes over
* a million steps through the quiet wait. Gear integration, because the
* trapezoidal rule rang on the bias's stacked mirror nodes at such steps
* and stopped with a time step too small.
.options method=gear
.tran 50p {t_stop} 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vbn) v(ph0p) v(ph0n)
let tend = time[length(time)-1]
echo "sim_end_s = $&tend"
.endc
.end
