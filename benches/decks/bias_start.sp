Bias start-up from enable and disable
* ============================================================================
* bias_start.sp  Bias start-up from enable and disable
* ============================================================================
.include header.spice
.include cells.spice

.param t_on        = 20n    $ set by the bench
.param t_off       = 20u    $ set by the bench
.param t_stop      = 40u    $ set by the bench
.param t_step      = 1n     $ set by the bench
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
* The source carries the inverse of bias_en, which the inverter restores.
Vsup   vdd    0      {vdd}
Venin  en_in  0      PWL(0 {vdd} {t_on-10p} {vdd} {t_on+10p} 0 {t_off-10p} 0 {t_off+10p} {vdd})
Ren    en_in  en_drv 100
Xen    en_drv en     vdd    0      bench_inv
Cwen   en     0      {20*cwire}                              $ bias_en route, as in pll.sp

.subckt bench_inv in out vdd vss
Nip    out    in     vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nin    out    in     vss    vss    nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
.ends bench_inv

* ----------------------------------------------------------------------------
* Step control
* ----------------------------------------------------------------------------
* The bias switches within a few nanoseconds of each enable edge, and the
* run stops there with steps of 50 ps and more. Each source below places a
* breakpoint every 3 ps for 30 ns from an edge, which holds the step short
* there while the filter's slow settling takes long steps.
Vgrid1 grid1  0      PULSE(0 1 {t_on-0.2n} 2p 2p 1p 6p 5000)
Vgrid2 grid2  0      PULSE(0 1 {t_off-0.2n} 2p 2p 1p 6p 5000)
Rgrid1 grid1  0      1meg
Rgrid2 grid2  0      1meg

* ----------------------------------------------------------------------------
* Bias and the ring's tail gates
* ----------------------------------------------------------------------------
* Ntails stands for the gates on vbn: four stages of 90 tail fins and the
* ring's fixed-load mirror, each behind its source switch.
Xbias  vdd    0      en     vbn    vbp    bias
Cwvbn  vbn    0      {10*cwire}                              $ vbn route, as in pll.sp
Vtail  tail   0      0.15
Ntails tail   vbn    tsw    0      nmos_lvt  l=20n nfin=364 asej=1.671e-13 adej=1.671e-13 psej=12376n pdej=12376n
Ntsw   tsw    vdd    0      0      nmos_lvt  l=20n nfin=364 asej=1.671e-13 adej=1.671e-13 psej=12376n pdej=12376n

.options method=trap xmu=0.4

.control
set noaskquit
let t_last = 0
tran $&t_step $&t_stop 0 $&t_step

let t_last = time[length(time)-1]
echo "sim_end_s = $&t_last"
echo "sim_stop_s = $&t_stop"
if t_last < t_stop - 1n
  echo "bias_start: transient stopped at $&t_last"
  quit 1
end

* The bench reads every level from bias.dat, because a failed meas would
* keep an old value. Twelve digits keep the 3 ps steps near the disable edge
* apart in time.
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata bias.dat v(vbn) v(en)
quit 0
.endc
.end
