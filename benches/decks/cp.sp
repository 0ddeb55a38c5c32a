Charge pump UP and DN current at one vctrl and trim code
.include header.spice
.include cells.spice

* ============================================================================
* Bench settings
* ============================================================================
.param vtune = 0.325    $ set by the bench
.param t4    = 1        $ set by the bench
.param t3    = 0        $ set by the bench
.param t2    = 0        $ set by the bench
.param t1    = 0        $ set by the bench
.param t0    = 0        $ set by the bench

.options method=trap

* ============================================================================
* Supply and control drivers
* ============================================================================
Vsup   vdd  0  {vdd}

.subckt bench_inv in out vdd vss
Nip    out  in  vdd  vdd  pmos_lvt  l=20n nfin=2
Nin    out  in  vss  vss  nmos_lvt  l=20n nfin=2
.ends bench_inv

* UP and DN from levels that the control section changes
Vup    up_in   0  0
Vdn    dn_in   0  0
Xupb   up_in   upb_drive  vdd 0 bench_inv
Xup    upb_drive  up_drive  vdd 0 bench_inv
Xdnb   dn_in   dnb_drive  vdd 0 bench_inv
Xdn    dnb_drive  dn_drive  vdd 0 bench_inv

* trim bits and static controls through inverters from fixed levels
Vt4    t4_in   0  {(1-t4)*vdd}
Vt3    t3_in   0  {(1-t3)*vdd}
Vt2    t2_in   0  {(1-t2)*vdd}
Vt1    t1_in   0  {(1-t1)*vdd}
Vt0    t0_in   0  {(1-t0)*vdd}
Vlow   low_in  0  {vdd}
Xt4    t4_in   trim4  vdd 0 bench_inv
Xt3    t3_in   trim3  vdd 0 bench_inv
Xt2    t2_in   trim2  vdd 0 bench_inv
Xt1    t1_in   trim1  vdd 0 bench_inv
Xt0    t0_in   trim0  vdd 0 bench_inv
Xhold  low_in  hold   vdd 0 bench_inv
Xflo   low_in  flo    vdd 0 bench_inv
Xfmid  low_in  fmid   vdd 0 bench_inv
Xfhi   low_in  fhi    vdd 0 bench_inv

* ============================================================================
* Pump, filter and vctrl clamp
* ============================================================================
Xcp    vdd 0 up_drive upb_drive dn_drive dnb_drive trim4 trim3 trim2 trim1 trim0
+      hold flo fmid fhi vctrl  cp
Xfilt  vctrl 0  filter
Rhold  vctrl  clamp  10
Vtune  clamp  0  {vtune}

.control
* both off, then UP alone, then DN alone
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"
alter vup = $vsupply
op
alter vup = 0
alter vdn = $vsupply
op

let rest_ua = 1e6*op1.vtune#branch
let iup = 1e6*op2.vtune#branch - rest_ua
let idn = rest_ua - 1e6*op3.vtune#branch
let mismatch = 200*(iup - idn)/(iup + idn)
let idle_ua = -1e6*op1.vsup#branch
echo "iup_ua = $&iup"
echo "idn_ua = $&idn"
echo "mismatch_pct = $&mismatch"
echo "idle_supply_ua = $&idle_ua"
echo "rest_ua = $&rest_ua"
.endc
.end
