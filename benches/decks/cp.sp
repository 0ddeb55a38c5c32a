Charge pump UP and DN currents over trim codes and vctrl
* ============================================================================
* cp.sp  Pump currents per trim code, window ends and compliance
* ============================================================================
.include header.spice
.include cells.spice

.param code_first = 0      $ set by the bench
.param code_last  = 31     $ set by the bench
.param compliance = 1      $ set by the bench
.param sparse     = 0      $ set by the bench

* ----------------------------------------------------------------------------
* Sweep points
* ----------------------------------------------------------------------------
* Each code is solved at the window ends and at mid window. Code 16 is also
* swept across the supply for the compliance range.
.param v_low    = 0.20
.param v_step   = 0.125
.param v_high   = 0.45
.param c_step   = 0.01
.csparam code_first = {code_first}
.csparam code_last  = {code_last}
.csparam compliance = {compliance}
.csparam sparse     = {sparse}
.csparam v_low      = {v_low}
.csparam v_step     = {v_step}
.csparam v_high     = {v_high}
.csparam c_step     = {c_step}
.csparam c_high     = {vdd - 0.05}
.csparam vdd_v      = {vdd}

* ----------------------------------------------------------------------------
* Supply and drivers
* ----------------------------------------------------------------------------
Vsup   vdd    0      {vdd}

.subckt bench_inv in out vdd vss
Nip    out    in     vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nin    out    in     vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
.ends bench_inv

* static high and low levels, and the trim bits, each through an inverter
Vlow   low_in   0    {vdd}
Vhigh  high_in  0    0
Xlo    low_in   lo     vdd 0 bench_inv
Xhi    high_in  hi     vdd 0 bench_inv
Xlo2   low_in   lo2    vdd 0 bench_inv
Xhi2   high_in  hi2    vdd 0 bench_inv

Vt4    t4_in    0    {vdd}
Vt3    t3_in    0    {vdd}
Vt2    t2_in    0    {vdd}
Vt1    t1_in    0    {vdd}
Vt0    t0_in    0    {vdd}
Xt4    t4_in    trim4  vdd 0 bench_inv
Xt3    t3_in    trim3  vdd 0 bench_inv
Xt2    t2_in    trim2  vdd 0 bench_inv
Xt1    t1_in    trim1  vdd 0 bench_inv
Xt0    t0_in    trim0  vdd 0 bench_inv

* ----------------------------------------------------------------------------
* Three pumps on one vctrl source
* ----------------------------------------------------------------------------
* One pump has UP closed, one DN closed and one both open. A current is the
* closed pump's minus the open pump's, which is the charge a pulse moves.
Xup    vdd 0 hi  lo  lo  hi  trim4 trim3 trim2 trim1 trim0 lo2 lo2 lo2 lo2 vc_up   cp
Xdn    vdd 0 lo  hi  hi  lo  trim4 trim3 trim2 trim1 trim0 lo2 lo2 lo2 lo2 vc_dn   cp
Xrest  vdd 0 lo  hi2 lo  hi2 trim4 trim3 trim2 trim1 trim0 lo2 lo2 lo2 lo2 vc_rest cp

Vtune  tune     0    0.325
Vmup   tune     vc_up    0
Vmdn   tune     vc_dn    0
Vmrest tune     vc_rest  0

* KLU takes about half the time of the default solver on these sweeps. The
* 1 Tohm shunts give the floating internal nodes of the models a DC path.
* They move the pump currents in the sixth digit, and without them two pairs
* of codes at ff found no solution.
.options klu rshunt=1e12

.control
set noaskquit

* Sparse for a pair of codes that KLU solved at fewer than six points. The
* option must not be followed by reset, which brings KLU back.
if sparse > 0
  option sparse
end

* Codes go in pairs, the odd one with t0 at 0 V before the even one, and
* each pair is one nested sweep so that every point starts from the last.
let base = 2*floor(code_first/2)
let done = 0
while base <= code_last
  let b4 = floor(base/16)
  let b3 = floor(base/8) - 2*floor(base/16)
  let b2 = floor(base/4) - 2*floor(base/8)
  let b1 = floor(base/2) - 2*floor(base/4)
  let l4 = (1 - b4)*vdd_v
  let l3 = (1 - b3)*vdd_v
  let l2 = (1 - b2)*vdd_v
  let l1 = (1 - b1)*vdd_v
  alter vt4 = $&l4
  alter vt3 = $&l3
  alter vt2 = $&l2
  alter vt1 = $&l1

  * A sweep that finds no solution can end without an error line and leave
  * no vectors, so the count of points comes from a vector set beforehand.
  let points = 0
  dc vtune $&v_low $&v_high $&v_step vt0 0 $&vdd_v $&vdd_v
  let points = length(v(tune))
  if points < 6
    echo "cp: codes $&base and up solved at fewer than six points"
    quit 1
  end
  let iup = i(vmrest) - i(vmup)
  let idn = i(vmdn) - i(vmrest)
  let irest = i(vmrest)
  let pair = 0
  while pair < 2
    let code = base + 1 - pair
    let first = 3*pair
    let iup_lo = iup[first]
    let iup_mid = iup[first + 1]
    let iup_hi = iup[first + 2]
    let idn_lo = idn[first]
    let idn_mid = idn[first + 1]
    let idn_hi = idn[first + 2]
    let rest_lo = irest[first]
    let rest_mid = irest[first + 1]
    let rest_hi = irest[first + 2]
    echo "iup_lo_c$&code = $&iup_lo"
    echo "iup_mid_c$&code = $&iup_mid"
    echo "iup_hi_c$&code = $&iup_hi"
    echo "idn_lo_c$&code = $&idn_lo"
    echo "idn_mid_c$&code = $&idn_mid"
    echo "idn_hi_c$&code = $&idn_hi"
    echo "irest_lo_c$&code = $&rest_lo"
    echo "irest_mid_c$&code = $&rest_mid"
    echo "irest_hi_c$&code = $&rest_hi"
    let done = done + 1
    let pair = pair + 1
  end
  destroy all
  let base = base + 2
end

* compliance sweep at code 16
if compliance > 0
  alter vt4 = 0
  alter vt3 = $&vdd_v
  alter vt2 = $&vdd_v
  alter vt1 = $&vdd_v
  alter vt0 = $&vdd_v
  let points = 0
  dc vtune $&c_step $&c_high $&c_step
  let points = length(v(tune))
  if points < 3
    echo "cp: compliance sweep solved at fewer than three points"
    quit 1
  end
  let sweep_v = v(tune)
  let sweep_up = i(vmrest) - i(vmup)
  let sweep_dn = i(vmdn) - i(vmrest)
  let index = 0
  while index < length(sweep_v)
    let point_v = sweep_v[index]
    let point_up = sweep_up[index]
    let point_dn = sweep_dn[index]
    echo "sweep_v_$&index = $&point_v"
    echo "sweep_up_$&index = $&point_up"
    echo "sweep_dn_$&index = $&point_dn"
    let index = index + 1
  end
  echo "sweep_points = $&index"
end
echo "codes_done = $&done"
quit 0
.endc
.end
