Charge pump output current noise with UP and DN both on
* ============================================================================
* cp_noise.sp  Pump output current noise at the trim code and lock point
* ============================================================================
.include header.spice
.include cells.spice

.param t4    = 1         $ set by the bench
.param t3    = 0         $ set by the bench
.param t2    = 0         $ set by the bench
.param t1    = 0         $ set by the bench
.param t0    = 0         $ set by the bench
.param vlock = 0.325     $ set by the bench

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.param f_start = 1k
.param f_stop  = 100g
.csparam f_start = {f_start}
.csparam f_stop  = {f_stop}

* ngspice runs no noise analysis under KLU, so this deck asks for Sparse.
.options sparse rshunt=1e12

* ----------------------------------------------------------------------------
* Supply and drivers
* ----------------------------------------------------------------------------
Vsup   vdd    0      {vdd}

.subckt bench_inv in out vdd vss
Nip    out    in     vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nin    out    in     vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
.ends bench_inv

Vlow   low_in   0    {vdd}
Vhigh  high_in  0    0
Xlo    low_in   lo     vdd 0 bench_inv
Xhi    high_in  hi     vdd 0 bench_inv

Vt4    t4_in    0    {(1 - t4)*vdd}
Vt3    t3_in    0    {(1 - t3)*vdd}
Vt2    t2_in    0    {(1 - t2)*vdd}
Vt1    t1_in    0    {(1 - t1)*vdd}
Vt0    t0_in    0    {(1 - t0)*vdd}
Xt4    t4_in    trim4  vdd 0 bench_inv
Xt3    t3_in    trim3  vdd 0 bench_inv
Xt2    t2_in    trim2  vdd 0 bench_inv
Xt1    t1_in    trim1  vdd 0 bench_inv
Xt0    t0_in    trim0  vdd 0 bench_inv

* ----------------------------------------------------------------------------
* Pump with both switches closed, vctrl held at the lock point
* ----------------------------------------------------------------------------
* The current through Vsense is the pump's short-circuit output current, and
* Hsense gives it as a voltage at 1 V/A for the noise analysis.
Xcp    vdd 0 hi lo hi lo trim4 trim3 trim2 trim1 trim0 lo lo lo lo vctrl cp
Vtune  tune     0      dc {vlock} ac 1
Vsense tune     vctrl  0
Hsense isense   0      Vsense 1

.control
set noaskquit
op
let i_net = i(vsense)
echo "net_current_a = $&i_net"

noise v(isense) vtune dec 10 $&f_start $&f_stop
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
