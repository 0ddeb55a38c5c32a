PFD edge slews on the paths from ref and div into the pump
* ============================================================================
* pfd_noise.sp  Edge slews of the PFD paths for the timing noise
* ============================================================================
.include header.spice
.include cells.spice

.param t_step = 2p       $ set by the bench

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* rst holds both flops until 2 ns, so the in-phase edges at 3 ns meet flops in
* the state that a locked loop leaves them in after each reset.
.param period  = 2n
.param edge    = 20p
.param vtune   = 0.325
.param t_edge  = {1n + period}
.param t_stop  = {t_edge + 0.3n}
.csparam t_edge  = {t_edge}
.csparam t_stop  = {t_stop}
.csparam t_step  = {t_step}
.csparam v_low   = {0.4*vdd}
.csparam v_high  = {0.6*vdd}

.options method=trap

* ----------------------------------------------------------------------------
* Supplies and drivers
* ----------------------------------------------------------------------------
Vbench vdd    0      {vdd}
Vpfd   vdd_p  0      {vdd}

.subckt bench_inv in out vdd vss
Nip    out    in     vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nin    out    in     vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
.ends bench_inv

Vref   ref_src   0   PULSE(0 {vdd} {1n} {edge} {edge} {period/2-edge} {period})
Vdiv   div_src   0   PULSE(0 {vdd} {1n} {edge} {edge} {period/2-edge} {period})
Rref   ref_src   ref_r   100
Rdiv   div_src   div_r   100
Xr1    ref_r     ref_m   vdd 0 bench_inv
Xr2    ref_m     ref     vdd 0 bench_inv
Xd1    div_r     div_m   vdd 0 bench_inv
Xd2    div_m     div     vdd 0 bench_inv

Vrst   rst_in    0   PULSE(0 {vdd} {2n} {edge} {edge} {100n} {200n})
Xrst   rst_in    rst     vdd 0 bench_inv

Vlow   low_in    0   {vdd}
Vhigh  high_in   0   0
Xhold  low_in    hold    vdd 0 bench_inv
Xforce low_in    force   vdd 0 bench_inv
Xbit4  high_in   bit4    vdd 0 bench_inv
Xbit0  low_in    bit0    vdd 0 bench_inv

* ----------------------------------------------------------------------------
* PFD, pump and filter
* ----------------------------------------------------------------------------
Xpfd   vdd_p 0 ref div rst up upb dn dnb  pfd
Xcp    vdd_p 0 up upb dn dnb bit4 bit0 bit0 bit0 bit0 hold force force force
+      vctrl  cp
Xfilt  vctrl 0  filter
.ic v(vctrl)={vtune} v(xfilt.zero)={vtune}

.control
set noaskquit

* slews of the rising edges after the reset, both paths
tran 1p $&t_stop 0 $&t_step
let t_last = time[length(time)-1]
echo "sim_end_s = $&t_last"
echo "sim_stop_s = $&t_stop"
if t_last < t_stop - 1p
  echo "pfd_noise: transient stopped at $&t_last"
  quit 1
end
let t_from = t_edge - 0.2n

* A failed meas keeps the value before it, so each starts from -1.
foreach node xpfd.ref_q up xpfd.div_q dn xcp.dn_on
  let t_a = -1
  let t_b = -1
  meas tran t_a when v($node)=$&v_low rise=1 from=$&t_from to=$&t_stop
  meas tran t_b when v($node)=$&v_high rise=1 from=$&t_from to=$&t_stop
  if t_a < 0 | t_b <= t_a
    echo "pfd_noise: no rising edge on $node"
    quit 1
  end
  let slew = (v_high - v_low)/(t_b - t_a)
  echo "slew_$node = $&slew"
end
foreach node xpfd.ref_y xpfd.up_1 xpfd.div_y xpfd.dn_1 xcp.up_on_n
  let t_a = -1
  let t_b = -1
  meas tran t_a when v($node)=$&v_high fall=1 from=$&t_from to=$&t_stop
  meas tran t_b when v($node)=$&v_low fall=1 from=$&t_from to=$&t_stop
  if t_a < 0 | t_b <= t_a
    echo "pfd_noise: no falling edge on $node"
    quit 1
  end
  let slew = (v_high - v_low)/(t_b - t_a)
  echo "slew_$node = $&slew"
end
quit 0
.endc
.end
