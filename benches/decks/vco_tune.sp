vco_tune  VCO tuning point with bias and buffer loads
* ============================================================================
* vco_tune.sp  VCO frequency at one band and control voltage
* ============================================================================
.include header.spice
.include cells.spice
.include top.spice
.include bias.spice

* ============================================================================
* Operating point
* ============================================================================
.param b4=1    $ set by the bench
.param b3=0    $ set by the bench
.param b2=0    $ set by the bench
.param b1=0    $ set by the bench
.param b0=0    $ set by the bench
.param vtune=0.325    $ set by the bench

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
* Data is kept from 3 ns on, after bias start-up and the reset release at
* 0.3 ns. The frequency is taken over every ph0 rising crossing kept, which is
* at least 11 cycles down to 2.2 GHz. ph1_lag is the delay from ph0 to ph1 in
* cycles, 0.125 in the wanted mode and 0.375 in the unwanted one.
.options method=trap
* The run starts from zero because the buffers' self-biased inputs have no
* operating point at ff and -40 C.
* vbn starts settled, since its filter takes microseconds.
.ic v(vbn)={vbn_start}
.tran 1p 8n 3n 2p uic
.control
run
let tend = time[length(time)-1]
echo "tend_s = $&tend"
let vd = v(ph0p) - v(ph0n)
let above = vd gt 0
let npts = length(above)
let after = above[1,npts-1]
let before = above[0,npts-2]
let edges = after gt before
let rises = mean(edges)*length(edges)
echo "rises = $&rises"
meas tran idd_a avg i(Vddv) from=3n to=8n
let idd_ma = -1e3*idd_a
echo "idd_ma = $&idd_ma"
if rises ge 3
  meas tran tfirst when v(ph0p)=v(ph0n) rise=1
  meas tran tlast when v(ph0p)=v(ph0n) rise=last
  let freq_ghz = (rises - 1)/(tlast - tfirst)/1e9
  let t0 = tfirst
  meas tran tph1 when v(ph1p)=v(ph1n) rise=1 td=$&t0
  let ph1_lag = (tph1 - tfirst)*freq_ghz*1e9
  echo "ph1_lag = $&ph1_lag"
else
  let freq_ghz = 0
  echo "ph1_lag = 0"
end
echo "freq_ghz = $&freq_ghz"
.endc
.end
