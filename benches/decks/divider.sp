Divider chain bench
* ============================================================================
* divider.sp  Ring buffer, prescaler and counter division ratio
* ============================================================================
.include header.spice
.include cells.spice

.param fin_ghz = 4.0    $ set by the bench
.param l3      = 1      $ set by the bench
.param l2      = 0      $ set by the bench
.param l1      = 0      $ set by the bench
.param l0      = 0      $ set by the bench
.param t_step  = 2p     $ set by the bench
.param v_low   = 0.1    $ source levels, 0.3 V swing at 0.25 to 0.55 V also checked
.param v_high  = 0.6

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The counter leaves reset at t_rst. The run covers four and a half divider
* periods of the loaded ratio after that, whatever the chain really does.
.param period  = {1e-9/fin_ghz}
.param ratio   = {2*(8*l3 + 4*l2 + 2*l1 + l0)}
.param t_rst   = 3n
.param t_stop  = {t_rst + 4.5*ratio*period}
.csparam fin_ghz = {fin_ghz}
.csparam period  = {period}
.csparam ratio   = {ratio}
.csparam t_rst   = {t_rst}
.csparam t_stop  = {t_stop}
.csparam t_step  = {t_step}
.csparam v_half  = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Each block of the chain has its own supply so that its current is read apart.
Vdd    vdd    0      {vdd}
Vbuf   vbuf   0      {vdd}
Vpre   vpre   0      {vdd}
Vcnt   vcnt   0      {vdd}

* ----------------------------------------------------------------------------
* Ring-like differential source
* ----------------------------------------------------------------------------
Vsp    srcp   0      PULSE({v_low} {v_high} 0           25p 25p {period/2-25p} {period})
Vsn    srcn   0      PULSE({v_low} {v_high} {period/2}  25p 25p {period/2-25p} {period})
Rsp    srcp   ph0p   200
Rsn    srcn   ph0n   200
Clp    ph0p   0      2f
Cln    ph0n   0      2f

* ----------------------------------------------------------------------------
* Chain under test
* ----------------------------------------------------------------------------
Xbuf   vbuf   0      ph0p   ph0n   clk_div                       d2s
Xpre   vpre   0      clk_div pq    pqb                           prescaler
Xcnt   vcnt   0      pq     load3  load2  load1  load0  rst  div  div_mid  counter

* route loads of the top
Cwck   clk_div 0     {6*cwire}
Cwpq   pq     0      {4*cwire}
Cwpqb  pqb    0      {4*cwire}
Cwdiv  div    0      {15*cwire}
Cwmid  div_mid 0     {15*cwire}

* PFD and logic inputs on div and div_mid
Ndlp   divl   div    vdd    vdd    pmos_lvt  l=20n nfin=2
Ndln   divl   div    0      0      nmos_lvt  l=20n nfin=2
Nmlp   midl   div_mid vdd   vdd    pmos_lvt  l=20n nfin=2
Nmln   midl   div_mid 0     0      nmos_lvt  l=20n nfin=2

* ----------------------------------------------------------------------------
* Load bits and reset
* ----------------------------------------------------------------------------
* Each source carries the inverse level, which the inverter restores.
Vl3    l3src  0      {(1-l3)*vdd}
Vl2    l2src  0      {(1-l2)*vdd}
Vl1    l1src  0      {(1-l1)*vdd}
Vl0    l0src  0      {(1-l0)*vdd}
Nl3p   load3  l3src  vdd    vdd    pmos_lvt  l=20n nfin=1
Nl3n   load3  l3src  0      0      nmos_lvt  l=20n nfin=1
Nl2p   load2  l2src  vdd    vdd    pmos_lvt  l=20n nfin=1
Nl2n   load2  l2src  0      0      nmos_lvt  l=20n nfin=1
Nl1p   load1  l1src  vdd    vdd    pmos_lvt  l=20n nfin=1
Nl1n   load1  l1src  0      0      nmos_lvt  l=20n nfin=1
Nl0p   load0  l0src  vdd    vdd    pmos_lvt  l=20n nfin=1
Nl0n   load0  l0src  0      0      nmos_lvt  l=20n nfin=1

Vrs    rssrc  0      PWL(0 0 {t_rst-10p} 0 {t_rst+10p} {vdd})
Rrs    rssrc  rsin   100
Nrsp   rst    rsin   vdd    vdd    pmos_lvt  l=20n nfin=1
Nrsn   rst    rsin   0      0      nmos_lvt  l=20n nfin=1

.options method=trap

.control
set noaskquit
* Start from zero rather than an operating point. With the clock held, stack
* nodes of the counter's TSPC flops see only off devices, and at ff the
* operating point then fails.
let t_last = 0
tran 1p $&t_stop 0 $&t_step uic

* run must reach its end
let t_last = time[length(time)-1]
echo "sim_end_s = $&t_last"
echo "sim_stop_s = $&t_stop"
if t_last < t_stop - 1p
  echo "divider: transient stopped at $&t_last"
  quit 1
end

* Too few or wrong div edges are a result here, not a failed run. Every
* period found is printed in input cycles and the bench judges them.
let t_r1 = -1
let t_r2 = -1
let t_r3 = -1
let t_r4 = -1
let t_r5 = -1
meas tran t_r1 when v(div)=$&v_half rise=1 from=$&t_rst to=$&t_stop
meas tran t_r2 when v(div)=$&v_half rise=2 from=$&t_rst to=$&t_stop
meas tran t_r3 when v(div)=$&v_half rise=3 from=$&t_rst to=$&t_stop
meas tran t_r4 when v(div)=$&v_half rise=4 from=$&t_rst to=$&t_stop
meas tran t_r5 when v(div)=$&v_half rise=5 from=$&t_rst to=$&t_stop
let rises = 0
if t_r1 > 0
  let rises = rises + 1
end
if t_r2 > 0
  let rises = rises + 1
end
if t_r3 > 0
  let rises = rises + 1
end
if t_r4 > 0
  let rises = rises + 1
end
if t_r5 > 0
  let rises = rises + 1
end
echo "div_rises = $&rises"
echo "div_expected = $&ratio"
if t_r1 > 0
  let first_edge_cycles = (t_r1 - t_rst)/period
  echo "first_edge_cycles = $&first_edge_cycles"
end
if t_r2 > 0
  let div_period_1 = (t_r2 - t_r1)/period
  echo "div_period_1 = $&div_period_1"
end
if t_r3 > 0
  let div_period_2 = (t_r3 - t_r2)/period
  echo "div_period_2 = $&div_period_2"
end
if t_r4 > 0
  let div_period_3 = (t_r4 - t_r3)/period
  echo "div_period_3 = $&div_period_3"
end
if t_r5 > 0
  let div_period_4 = (t_r5 - t_r4)/period
  echo "div_period_4 = $&div_period_4"
end

* duty and supply currents over the last whole periods
if t_r5 > 0
  let t_f2 = -1
  meas tran t_f2 when v(div)=$&v_half fall=1 from=$&t_r4 to=$&t_stop
  if t_f2 > 0
    let div_duty = (t_f2 - t_r4)/(t_r5 - t_r4)
    echo "div_duty = $&div_duty"
  end
  let t_m = -1
  meas tran t_m when v(div_mid)=$&v_half rise=1 from=$&t_r4 to=$&t_stop
  if t_m > 0
    let div_mid_frac = (t_m - t_r4)/(t_r5 - t_r4)
    echo "div_mid_frac = $&div_mid_frac"
  end
  let i_buf = 1
  let i_pre = 1
  let i_cnt = 1
  meas tran i_buf avg i(vbuf) from=$&t_r2 to=$&t_r5
  meas tran i_pre avg i(vpre) from=$&t_r2 to=$&t_r5
  meas tran i_cnt avg i(vcnt) from=$&t_r2 to=$&t_r5
  let idd_buf_ma = -i_buf*1e3
  let idd_pre_ma = -i_pre*1e3
  let idd_cnt_ma = -i_cnt*1e3
  echo "idd_buf_ma = $&idd_buf_ma"
  echo "idd_pre_ma = $&idd_pre_ma"
  echo "idd_cnt_ma = $&idd_cnt_ma"
end
quit 0
.endc
.end
