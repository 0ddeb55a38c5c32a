vco_mode  VCO started from the unwanted-mode pattern
.include header.spice
.include cells.spice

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
Nenp    en     enin   vddl   vddl   pmos_lvt l=20n nfin=1
Nenn    en     enin   0      0      nmos_lvt l=20n nfin=1

Vrst    rstin  0      {vdd}
Nrstp   rst    rstin  vddl   vddl   pmos_lvt l=20n nfin=1
Nrstn   rst    rstin  0      0      nmos_lvt l=20n nfin=1

Vb4     b4in   0      {vdd*(1-b4)}
Vb3     b3in   0      {vdd*(1-b3)}
Vb2     b2in   0      {vdd*(1-b2)}
Vb1     b1in   0      {vdd*(1-b1)}
Vb0     b0in   0      {vdd*(1-b0)}
Nb4p    band4  b4in   vddl   vddl   pmos_lvt l=20n nfin=1
Nb4n    band4  b4in   0      0      nmos_lvt l=20n nfin=1
Nb3p    band3  b3in   vddl   vddl   pmos_lvt l=20n nfin=1
Nb3n    band3  b3in   0      0      nmos_lvt l=20n nfin=1
Nb2p    band2  b2in   vddl   vddl   pmos_lvt l=20n nfin=1
Nb2n    band2  b2in   0      0      nmos_lvt l=20n nfin=1
Nb1p    band1  b1in   vddl   vddl   pmos_lvt l=20n nfin=1
Nb1n    band1  b1in   0      0      nmos_lvt l=20n nfin=1
Nb0p    band0  b0in   vddl   vddl   pmos_lvt l=20n nfin=1
Nb0n    band0  b0in   0      0      nmos_lvt l=20n nfin=1

* ============================================================================
* Oscillator
* ============================================================================
Xvco    vddv   0      vctrl  band4  band3  band2  band1  band0  rst    vbn
+       ph0p   ph0n   ph1p   ph1n   ph2p   ph2n   ph3p   ph3n   vco

* ============================================================================
* Stand-in buffer inputs
* ============================================================================
.subckt vco_mode_load vdd in
Np      out    in     vdd    vdd    pmos_lvt l=20n nfin=2
Nn      out    in     0      0      nmos_lvt l=20n nfin=2
Cout    out    0      {cwire}
.ends vco_mode_load
Xl0p    vddl   ph0p   vco_mode_load
Xl0n    vddl   ph0n   vco_mode_load
Xl1p    vddl   ph1p   vco_mode_load
Xl1n    vddl   ph1n   vco_mode_load
Xl2p    vddl   ph2p   vco_mode_load
Xl2n    vddl   ph2n   vco_mode_load
Xl3p    vddl   ph3p   vco_mode_load
Xl3n    vddl   ph3n   vco_mode_load

* ============================================================================
* Analysis
* ============================================================================
* Data is kept from 4 ns on. The frequency is taken over every ph0 rising
* crossing kept, which is at least 11 cycles down to 1.4 GHz. ph1_lag is the delay from ph0 to ph1 in
* cycles, 0.125 in the wanted mode and 0.375 in the unwanted one.
* Reset stays low. The ring starts from alternating stage states, the
* opposite of the all-high reset pattern.
.ic v(ph0p)=0.7 v(ph0n)=0 v(ph1p)=0 v(ph1n)=0.7 v(ph2p)=0.7 v(ph2n)=0 v(ph3p)=0 v(ph3n)=0.7
.options method=trap
.tran 1p 12n 4n 1p
.control
run
let tend = time[length(time)-1]
echo "tend_ns = $&tend"
let vd = v(ph0p) - v(ph0n)
let above = vd gt 0
let npts = length(above)
let after = above[1,npts-1]
let before = above[0,npts-2]
let edges = after gt before
let rises = mean(edges)*length(edges)
echo "rises = $&rises"
meas tran idd_a avg i(Vddv) from=4n to=12n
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
