PFD and pump net charge per reference cycle at one ref to div skew
* ============================================================================
* cp_offset.sp  Net charge into a held vctrl against the ref to div skew
* ============================================================================
* The PFD and the pump run open loop at 250 MHz into vctrl held by a source
* at the lock voltage. The skew at which the net charge per cycle crosses
* zero is the static phase error that the PFD and the pump alone give the
* loop. Both inputs pass the same two bench inverters, so the edges match.
.include header.spice
.include cells.spice

.param skew=0      $ set by the bench
.param vc=0.35     $ set by the bench
.param t4=0        $ set by the bench
.param t3=0        $ set by the bench
.param t2=0        $ set by the bench
.param t1=0        $ set by the bench
.param t0=0        $ set by the bench
.param edge=10p

.subckt bench_inv vdd vss a y
Nbp y a vdd vdd pmos_lvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n
Nbn y a vss vss nmos_lvt l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n
.ends bench_inv

Vsup   vdd    0 {vdd}
Vbench vbench 0 {vdd}
Vlow   lo     0 0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The source's 1 kohm and 10 fF give 10 ps edges at the first inverter, as
* in the loop deck.
Vref   refsrc 0 pulse(0 {vdd} 1n {edge} {edge} {2n-edge} 4n)
Rref   refsrc refa 1k
Cref   refa   0 10f
xrefa  vbench 0 refa refb bench_inv
xrefb  vbench 0 refb ref  bench_inv
Vdiv   divsrc 0 pulse(0 {vdd} {1n+skew} {edge} {edge} {2n-edge} 4n)
Rdiv   divsrc diva 1k
Cdiv   diva   0 10f
xdiva  vbench 0 diva divb bench_inv
xdivb  vbench 0 divb div  bench_inv

* trim bits as levels
Vt4    trim4  0 {t4*vdd}
Vt3    trim3  0 {t3*vdd}
Vt2    trim2  0 {t2*vdd}
Vt1    trim1  0 {t1*vdd}
Vt0    trim0  0 {t0*vdd}

* ----------------------------------------------------------------------------
* PFD, pump and held vctrl
* ----------------------------------------------------------------------------
* Wired as in pll.sp: the ring's gain is negative, so the PFD's dn drives
* the pump's sourcing side.
xpfd   vdd 0 ref div lo up upb dn dnb pfd
xcp    vdd 0 dn dnb up upb trim4 trim3 trim2 trim1 trim0 lo lo lo lo vctrl cp
Vc     vctrl  0 {vc}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The first 5 ns let the pump's reference and matching loops settle from
* the operating point; the next four cycles are integrated. The dump node's
* mean over the first and the last of them tells the bench whether the dump
* buffer had settled: a buffer that cannot take the UP and DN difference
* lets it drift, and the charge then says nothing of the static error.
.control
set num_threads=1
tran 1p 21n
meas tran q_net integ i(vc) from=5n to=21n
meas tran dump_first avg v(xcp.dump) from=5n to=9n
meas tran dump_last avg v(xcp.dump) from=17n to=21n
let q_cycle_fc = 1e15 * q_net / 4
echo "q_cycle_fc = $&q_cycle_fc"
echo "dump_first_v = $&dump_first"
echo "dump_last_v = $&dump_last"
.endc
.end
