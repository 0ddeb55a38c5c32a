Ring buffer bench
* ============================================================================
* d2s.sp  Ring buffer duty, supply current and input capacitance
* ============================================================================
.include header.spice
.include cells.spice

.param fin_ghz = 4.0    $ set by the bench
.param v_cm    = 0.35   $ set by the bench
.param v_pp    = 0.3    $ set by the bench

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param period  = {1e-9/fin_ghz}
.param t_stop  = {3n + 20*period}
.csparam f_in    = {fin_ghz*1e9}
.csparam period  = {period}
.csparam t_stop  = {t_stop}
.csparam v_half  = {vdd/2}
.csparam v_pp    = {v_pp}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The prescaler's supply rises from zero after the operating point. With its
* clock held, the TSPC's dynamic nodes connect to the rest only through off
* devices, and at -40 C their leakage is too small for the DC solver.
Vpre   vpre   0      PWL(0 0 200p {vdd})
Vbuf   vbuf   0      {vdd}

* ----------------------------------------------------------------------------
* Ring-like differential source
* ----------------------------------------------------------------------------
* The AC term on the positive side serves the input capacitance run only.
Vsp    srcp   0      DC {v_cm} AC 1
+      PULSE({v_cm-v_pp/2} {v_cm+v_pp/2} 0          25p 25p {period/2-25p} {period})
Vsn    srcn   0      PULSE({v_cm-v_pp/2} {v_cm+v_pp/2} {period/2} 25p 25p {period/2-25p} {period})
Rsp    srcp   ph0p   200
Rsn    srcn   ph0n   200
Clp    ph0p   0      2f
Cln    ph0n   0      2f

* ----------------------------------------------------------------------------
* Buffer and its prescaler load
* ----------------------------------------------------------------------------
* Vin measures the charge the buffer draws from the ring stage.
Vin    ph0p   inp    0
Xbuf   vbuf   0      inp    ph0n   clk_div   d2s
Xpre   vpre   0      clk_div pq    pqb       prescaler
Cwck   clk_div 0     {6*cwire}

.options method=trap

.control
set noaskquit

* small-signal input admittance at the self-biased point
let in_cap_ff = -1
ac lin 1 $&f_in $&f_in
let y_in = (v(srcp) - v(ph0p))/(200*v(ph0p))
let in_cap_ff = real(imag(y_in))/(2*pi*f_in)*1e15 - 2
if in_cap_ff < 0
  echo "d2s: no operating point for the input capacitance"
  quit 1
end
echo "in_cap_ff = $&in_cap_ff"

let t_last = 0
tran 1p $&t_stop 0 1p
let t_last = time[length(time)-1]
echo "sim_end_s = $&t_last"
echo "sim_stop_s = $&t_stop"
if t_last < t_stop - 1p
  echo "d2s: transient stopped at $&t_last"
  quit 1
end

* duty, delay and current over eight cycles at the end
let t_from = t_stop - 9*period
let t_r1 = -1
let t_r9 = -1
let t_f1 = -1
meas tran t_r1 when v(clk_div)=$&v_half rise=1 from=$&t_from to=$&t_stop
meas tran t_r9 when v(clk_div)=$&v_half rise=9 from=$&t_from to=$&t_stop
meas tran t_f1 when v(clk_div)=$&v_half fall=1 from=$&t_r1 to=$&t_stop
if t_r1 < 0 | t_r9 < 0 | t_f1 < 0
  echo "d2s: output does not switch"
  quit 1
end
* charge over one rising half cycle of the input, as an equivalent capacitance
let t_q = t_stop - 2*period - 5p
let q_in = 0
meas tran q_in integ i(vin) from=$&t_q to=$&t_q+period/2
let in_cap_ls_ff = abs(q_in)/v_pp*1e15

* delay from the differential input's rise to the next output rise, as the
* buffer does not invert
let in_diff = v(ph0p) - v(ph0n)
let t_in = -1
let t_out = -1
meas tran t_in when v(in_diff)=0 rise=1 from=$&t_from to=$&t_stop
meas tran t_out when v(clk_div)=$&v_half rise=1 from=$&t_in to=$&t_stop
if t_in < 0 | t_out < 0
  echo "d2s: no input or output edge for the delay"
  quit 1
end
let d2s_delay_ps = (t_out - t_in)*1e12

let i_buf = 1
meas tran i_buf avg i(vbuf) from=$&t_r1 to=$&t_r9
let out_period = (t_r9 - t_r1)/8
let d2s_ratio = out_period/period
let d2s_duty = (t_f1 - t_r1)/out_period
let idd_buf_ma = -i_buf*1e3
echo "in_cap_ls_ff = $&in_cap_ls_ff"
echo "d2s_ratio = $&d2s_ratio"
echo "d2s_duty = $&d2s_duty"
echo "d2s_delay_ps = $&d2s_delay_ps"
echo "idd_buf_ma = $&idd_buf_ma"
quit 0
.endc
.end
