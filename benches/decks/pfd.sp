PFD reset pulse with both inputs in phase, into the charge pump
* ============================================================================
* pfd.sp  PFD reset pulse with real edges and the pump as load
* ============================================================================
.include header.spice
.include cells.spice

.param t_step = 2p       $ set by the bench

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* rst holds both flops until 1 ns, so the first edges after it at 2 ns meet
* flops in the state a locked loop leaves them in after each reset. The
* pulses end within 0.1 ns of the edges. A 4 ns period with 1 ns after the
* edges gave the same widths to five digits (doc/notes/blocks-bench-cost.md).
* The clocks start at 0 ns and not after 1 ns at rest, which gave the same
* widths to five digits on every mismatch seed at tt and ff at a quarter
* less CPU (doc/notes/blocks-bench-cost-cuts.md).
.param period = 2n
.param edge   = 20p
.param vtune  = 0.325
.param t_edge = {period}
.param t_stop = {t_edge + 0.5n}
.csparam t_edge = {t_edge}
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}
.csparam v_half = {vdd/2}

* KLU found no operating point at ff for mismatch seed 4, so the deck keeps
* the default solver (doc/notes/blocks-bench-cost.md).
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

* both clocks through 100 ohm into inverter pairs
Vref   ref_src   0   PULSE(0 {vdd} 0     {edge} {edge} {period/2-edge} {period})
Vdiv   div_src   0   PULSE(0 {vdd} 0     {edge} {edge} {period/2-edge} {period})
Rref   ref_src   ref_r   100
Rdiv   div_src   div_r   100
Xr1    ref_r     ref_m   vdd 0 bench_inv
Xr2    ref_m     ref     vdd 0 bench_inv
Xd1    div_r     div_m   vdd 0 bench_inv
Xd2    div_m     div     vdd 0 bench_inv

Vrst   rst_in    0   PULSE(0 {vdd} {1n} {edge} {edge} {100n} {200n})
Xrst   rst_in    rst     vdd 0 bench_inv

* hold and forces low, code 16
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
tran 1p $&t_stop 0 $&t_step

let t_last = time[length(time)-1]
echo "sim_end_s = $&t_last"
echo "sim_stop_s = $&t_stop"
if t_last < t_stop - 1p
  echo "pfd: transient stopped at $&t_last"
  quit 1
end

* overlap of up and dn, and each pulse, at the edges after reset
let overlap = (v(up) + v(dn) - abs(v(up) - v(dn)))/2
let t_from = t_edge - 0.2n
let pulse_rise = -1
let pulse_fall = -1
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
meas tran pulse_rise when v(overlap)=$&v_half rise=1 from=$&t_from to=$&t_stop
meas tran pulse_fall when v(overlap)=$&v_half fall=1 from=$&t_from to=$&t_stop
meas tran up_rise when v(up)=$&v_half rise=1 from=$&t_from to=$&t_stop
meas tran up_fall when v(up)=$&v_half fall=1 from=$&t_from to=$&t_stop
meas tran dn_rise when v(dn)=$&v_half rise=1 from=$&t_from to=$&t_stop
meas tran dn_fall when v(dn)=$&v_half fall=1 from=$&t_from to=$&t_stop
if pulse_rise < 0 | pulse_fall < pulse_rise
  echo "pfd: no reset pulse after the edges at $&t_edge"
  quit 1
end
if up_rise < 0 | up_fall < up_rise | dn_rise < 0 | dn_fall < dn_rise
  echo "pfd: up or dn gave no whole pulse"
  quit 1
end

let reset_pulse = pulse_fall - pulse_rise
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
let ref_to_up = up_rise - t_edge
echo "pfd_reset_s = $&reset_pulse"
echo "up_width_s = $&up_width"
echo "dn_width_s = $&dn_width"
echo "edge_to_up_s = $&ref_to_up"
quit 0
.endc
.end
