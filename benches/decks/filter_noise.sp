Loop filter noise voltage on vctrl
* ============================================================================
* filter_noise.sp  Open-circuit noise of the loop filter at vctrl
* ============================================================================
.include header.spice
.include cells.spice

.param vlock = 0.325     $ set by the bench

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.param f_start = 1k
.param f_stop  = 10g
.csparam f_start = {f_start}
.csparam f_stop  = {f_stop}

* ngspice runs no noise analysis under KLU, so this deck asks for Sparse.
.options sparse

* ----------------------------------------------------------------------------
* Filter at the lock point
* ----------------------------------------------------------------------------
* The pump is a current source, so the filter's open-circuit noise is what
* reaches vctrl. Rdc only sets the DC level and is noiseless.
Xfilt  vctrl  0      filter
Vlock  level  0      {vlock}
Rdc    level  vctrl  1e12 noisy=0
Iin    0      vctrl  dc 0 ac 1

.control
set noaskquit
noise v(vctrl) iin dec 10 $&f_start $&f_stop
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
