PFD reset pulse and lead/lag response into the charge pump
.include header.spice
.include cells.spice

* ============================================================================
* Bench settings
* ============================================================================
.param period = 4n
.param edge   = 20p
.param lead   = 100p
.param vtune  = 0.325

.options method=trap

* ============================================================================
* Supplies
* ============================================================================
* Each PFD and pump pair has its own supply so that power is read per copy.
Vbench vdd    0  {vdd}
Vzero  vdd_z  0  {vdd}
Vlead  vdd_l  0  {vdd}
Vlag   vdd_g  0  {vdd}

.subckt bench_inv in out vdd vss
Nip    out  in  vdd  vdd  pmos_lvt  l=20n nfin=2
Nin    out  in  vss  vss  nmos_lvt  l=20n nfin=2
.ends bench_inv

* ============================================================================
* Clocks through 100 ohm into inverter pairs, one pair per PFD input
* ============================================================================
Vref   ref_src   0  PULSE(0 {vdd} {1n}        {edge} {edge} {period/2-edge} {period})
Vdiv0  div0_src  0  PULSE(0 {vdd} {1n}        {edge} {edge} {period/2-edge} {period})
Vdiv1  div1_src  0  PULSE(0 {vdd} {1n+lead}   {edge} {edge} {period/2-edge} {period})
Vdiv2  div2_src  0  PULSE(0 {vdd} {1n-lead}   {edge} {edge} {period/2-edge} {period})
Rref0  ref_src   ref0_r  100
Rref1  ref_src   ref1_r  100
Rref2  ref_src   ref2_r  100
Rdiv0  div0_src  div0_r  100
Rdiv1  div1_src  div1_r  100
Rdiv2  div2_src  div2_r  100
Xr01   ref0_r  ref0_m  vdd 0 bench_inv
Xr02   ref0_m  ref0    vdd 0 bench_inv
Xr11   ref1_r  ref1_m  vdd 0 bench_inv
Xr12   ref1_m  ref1    vdd 0 bench_inv
Xr21   ref2_r  ref2_m  vdd 0 bench_inv
Xr22   ref2_m  ref2    vdd 0 bench_inv
Xd01   div0_r  div0_m  vdd 0 bench_inv
Xd02   div0_m  div0    vdd 0 bench_inv
Xd11   div1_r  div1_m  vdd 0 bench_inv
Xd12   div1_m  div1    vdd 0 bench_inv
Xd21   div2_r  div2_m  vdd 0 bench_inv
Xd22   div2_m  div2    vdd 0 bench_inv

* rst holds both flops until 2 ns, so the first cycle gives no start-up kick
Vrst   rst_in   0  PULSE(0 {vdd} {2n} {edge} {edge} {100n} {200n})
Xrst   rst_in   rst     vdd 0 bench_inv

* static controls from fixed levels: hold and forces low, code 16
Vlow   low_in   0  {vdd}
Vhigh  high_in  0  0
Xhold  low_in   hold    vdd 0 bench_inv
Xforce low_in   force   vdd 0 bench_inv
Xbit4  high_in  bit4    vdd 0 bench_inv
Xbit0  low_in   bit0    vdd 0 bench_inv

* ============================================================================
* Zero phase error, filter left free
* ============================================================================
Xpfdz  vdd_z 0 ref0 div0 rst up_z upb_z dn_z dnb_z  pfd
Xcpz   vdd_z 0 up_z upb_z dn_z dnb_z bit4 bit0 bit0 bit0 bit0 hold force force force
+      vctrl_z  cp
Xfz    vctrl_z 0  filter
.ic v(vctrl_z)={vtune} v(xfz.zero)={vtune}

* ============================================================================
* Reference leads and lags by 100 ps, vctrl clamped
* ============================================================================
Xpfdl  vdd_l 0 ref1 div1 rst up_l upb_l dn_l dnb_l  pfd
Xcpl   vdd_l 0 up_l upb_l dn_l dnb_l bit4 bit0 bit0 bit0 bit0 hold force force force
+      vctrl_l  cp
Xfl    vctrl_l 0  filter
Rcl    vctrl_l clamp_l  10
Vcl    clamp_l 0  {vtune}

Xpfdg  vdd_g 0 ref2 div2 rst up_g upb_g dn_g dnb_g  pfd
Xcpg   vdd_g 0 up_g upb_g dn_g dnb_g bit4 bit0 bit0 bit0 bit0 hold force force force
+      vctrl_g  cp
Xfg    vctrl_g 0  filter
Rcg    vctrl_g clamp_g  10
Vcg    clamp_g 0  {vtune}

.tran 0.5p 17n

.control
run
let vsupply = v(vdd)[0]
let half = vsupply/2
set half = "$&half"
let tend = 1e9*time[length(time)-1]
echo "sim_end_ns = $&tend"

* overlap of up and dn at zero phase error
let overlap = (v(up_z) + v(dn_z) - abs(v(up_z) - v(dn_z)))/2
meas tran reset_pulse_s trig v(overlap) val=$half rise=1 td=12n targ v(overlap) val=$half fall=1 td=12n
meas tran up_lead_s trig v(up_l) val=$half rise=1 td=12n targ v(up_l) val=$half fall=1 td=12n
meas tran dn_lead_s trig v(dn_l) val=$half rise=1 td=12n targ v(dn_l) val=$half fall=1 td=12n
meas tran up_lag_s  trig v(up_g) val=$half rise=1 td=12n targ v(up_g) val=$half fall=1 td=12n
meas tran dn_lag_s  trig v(dn_g) val=$half rise=1 td=12n targ v(dn_g) val=$half fall=1 td=12n

* charge into vctrl over one reference period
meas tran q_lead integ i(vcl) from=12n to=16n
meas tran q_lag  integ i(vcg) from=12n to=16n

* ripple on the free filter over one period, and supply of the zero copy
meas tran ripple_pp pp v(vctrl_z) from=12n to=16n
meas tran vctrl_step find v(vctrl_z) at=16n
meas tran vctrl_start find v(vctrl_z) at=12n
meas tran izero avg i(vzero) from=12n to=16n

let reset_pulse_ps = 1e12*reset_pulse_s
let lead_ps = 1e12*(up_lead_s - dn_lead_s)
let lag_ps = 1e12*(up_lag_s - dn_lag_s)
let q_lead_fc = 1e15*q_lead
let q_lag_fc = 1e15*q_lag
let ripple_mv = 1e3*ripple_pp
let drift_mv = 1e3*(vctrl_step - vctrl_start)
let power_uw = -1e6*izero*vsupply
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "up_minus_dn_lead_ps = $&lead_ps"
echo "up_minus_dn_lag_ps = $&lag_ps"
let lead_ok = (lead_ps gt 80) and (lead_ps lt 120) and (lag_ps lt -80) and (lag_ps gt -120)
echo "lead_sign_ok = $&lead_ok"
echo "charge_lead_fc = $&q_lead_fc"
echo "charge_lag_fc = $&q_lag_fc"
echo "ripple_zero_mv = $&ripple_mv"
echo "drift_zero_mv = $&drift_mv"
echo "power_pfd_cp_uw = $&power_uw"
.endc
.end
