Bias generator noise on vbn with the ring as its load
* ============================================================================
* bias_noise.sp  Noise of the bias cell at vbn, ring-loaded
* ============================================================================
.include header.spice
.include cells.spice
.include top.spice

.param b4    = 1         $ set by the bench
.param b3    = 0         $ set by the bench
.param b2    = 0         $ set by the bench
.param b1    = 0         $ set by the bench
.param b0    = 0         $ set by the bench
.param vlock = 0.35      $ set by the bench

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.param f_start = 1k
.param f_stop  = 1g
.csparam f_start = {f_start}
.csparam f_stop  = {f_stop}

* ngspice runs no noise analysis under KLU, so this deck asks for Sparse.
.options sparse

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
* The bias and the ring share one supply, as in the top. Enable, band bits,
* reset and vctrl are ideal, so only the bias and its load make noise.
Vdd     vdd    0      {vdd}
Ven     en     0      {vdd}
Vrst    rst    0      0
Vtune   vctrl  0      {vlock}
Vb4     band4  0      {vdd*b4}
Vb3     band3  0      {vdd*b3}
Vb2     band2  0      {vdd*b2}
Vb1     band1  0      {vdd*b1}
Vb0     band0  0      {vdd*b0}

* ----------------------------------------------------------------------------
* Bias and its load
* ----------------------------------------------------------------------------
* The ring at the lock band and vctrl is the load of vbn. At its DC operating
* point it loads vbn with its tail and fixed-load gates, a capacitance. The
* wire loads are the top's routes of vbn and vbp.
Xbias   vdd    0      en     vbn    vbp    bias
Xvco    vdd    0      vctrl  band4  band3  band2  band1  band0  rst    vbn
+       ph0p   ph0n   ph1p   ph1n   ph2p   ph2n   ph3p   ph3n   vco
Cwvbn   vbn    0      {10*cwire}
Cwvbp   vbp    0      {10*cwire}

* The input source of .noise only names an input, it drives nothing.
Vnin    nin    0      DC 0 AC 1
Rnin    nin    0      1k

.control
set noaskquit
op
let vbn_dc = v(vbn)
echo "vbn_dc_v = $&vbn_dc"

noise v(vbn) vnin dec 10 $&f_start $&f_stop
setplot noise1
let count = length(frequency)
let index = 0
while index < count
  let point_f = real(frequency[index])
  let point_s = onoise_spectrum[index]
  echo "noise_f_$&index = $&point_f"
  echo "noise_s_$&index = $&point_s"
  let index = index + 1
end
echo "noise_points = $&count"
quit 0
.endc
.end
