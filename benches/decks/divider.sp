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
* Each block of the chain has its own supply.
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
Ndlp   divl   div    vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Ndln   divl   div    0      0      nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nmlp   midl   div_mid vdd   vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nmln   midl   div_mid 0     0      nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n

* ----------------------------------------------------------------------------
* Load bits and reset
* ----------------------------------------------------------------------------
* Each source carries the inverse level, which the inverter restores.
Vl3    l3src  0      {(1-l3)*vdd}
Vl2    l2src  0      {(1-l2)*vdd}
Vl1    l1src  0      {(1-l1)*vdd}
Vl0    l0src  0      {(1-l0)*vdd}
Nl3p   load3  l3src  vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nl3n   load3  l3src  0      0      nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nl2p   load2  l2src  vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nl2n   load2  l2src  0      0      nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nl1p   load1  l1src  vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nl1n   load1  l1src  0      0      nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nl0p   load0  l0src  vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nl0n   load0  l0src  0      0      nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

Vrs    rssrc  0      PWL(0 0 {t_rst-10p} 0 {t_rst+10p} {vdd})
Rrs    rssrc  rsin   100
Nrsp   rst    rsin   vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nrsn   rst    rsin   0      0      nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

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

* Too few or wrong div edges are a result here, not a failed run, so the
* bench finds the edges in div.dat. A meas of an edge that never came would
* print an error line, which the log check takes for a failed run.
echo "div_expected = $&ratio"
echo "div_period_s = $&period"
echo "div_reset_s = $&t_rst"
echo "div_level_v = $&v_half"
set wr_singlescale
set wr_vecnames
wrdata div.dat v(div)
quit 0
.endc
.end
