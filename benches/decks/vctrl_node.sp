vctrl_node  Charge steps on vctrl with the pump, filter and running ring
* ============================================================================
* vctrl_node.sp  Capacitance on vctrl at the lock point
* ============================================================================
.include header.spice
.include cells.spice
.include top.spice
.include bias.spice

.param b4=1        $ set by the bench
.param b3=0        $ set by the bench
.param b2=0        $ set by the bench
.param b1=0        $ set by the bench
.param b0=0        $ set by the bench
.param t4=1        $ set by the bench
.param t3=0        $ set by the bench
.param t2=0        $ set by the bench
.param t1=0        $ set by the bench
.param t0=0        $ set by the bench
.param vlock=0.35  $ set by the bench
.param tmax=2p     $ set by the bench

* ----------------------------------------------------------------------------
* Charge steps
* ----------------------------------------------------------------------------
* Equal charges of both signs, each 40 uA for 100 ps (4 fC), about the first
* pulse of a 100 ps phase step at code 16.
.param charge_i=40u
.param charge_w=100p
.param charge_e=5p
.param first_at=3n
.param second_at=5n
.param tstop=7n
.param tend=6.5n
.csparam charge_c={charge_i*charge_w}
.csparam first_at={first_at}
.csparam second_at={second_at}
.csparam charge_w={charge_w}
.csparam tend={tend}

* ----------------------------------------------------------------------------
* Supplies and bench inverter
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

.subckt bench_inv vdd vss a y
Nbp y a vdd vdd pmos_lvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n
Nbn y a vss vss nmos_lvt l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n
.ends bench_inv

* ----------------------------------------------------------------------------
* Control inputs
* ----------------------------------------------------------------------------
* Every digital input reaches its block through one bench inverter. The
* pump sits between pulses with hold low, as in lock, and the ring leaves
* reset at 0.3 ns.
Vlow   lowin  0 {vdd}
Vhigh  highin 0 0
xlo    vbench 0 lowin  low  bench_inv
xhi    vbench 0 highin high bench_inv
xlo2   vbench 0 lowin  low2 bench_inv

Vrst   rstin  0 pulse(0 {vdd} 0.3n 20p 20p 1 2)
xrst   vbench 0 rstin  rst  bench_inv
Ven    enin   0 0
xen    vbench 0 enin   en   bench_inv

Vb4    b4in   0 {vdd*(1-b4)}
Vb3    b3in   0 {vdd*(1-b3)}
Vb2    b2in   0 {vdd*(1-b2)}
Vb1    b1in   0 {vdd*(1-b1)}
Vb0    b0in   0 {vdd*(1-b0)}
xb4    vbench 0 b4in   band4 bench_inv
xb3    vbench 0 b3in   band3 bench_inv
xb2    vbench 0 b2in   band2 bench_inv
xb1    vbench 0 b1in   band1 bench_inv
xb0    vbench 0 b0in   band0 bench_inv

Vt4    t4in   0 {vdd*(1-t4)}
Vt3    t3in   0 {vdd*(1-t3)}
Vt2    t2in   0 {vdd*(1-t2)}
Vt1    t1in   0 {vdd*(1-t1)}
Vt0    t0in   0 {vdd*(1-t0)}
xt4    vbench 0 t4in   trim4 bench_inv
xt3    vbench 0 t3in   trim3 bench_inv
xt2    vbench 0 t2in   trim2 bench_inv
xt1    vbench 0 t1in   trim1 bench_inv
xt0    vbench 0 t0in   trim0 bench_inv

* ----------------------------------------------------------------------------
* Bias, ring and buffers
* ----------------------------------------------------------------------------
xbias  vdd 0 en vbn vbp bias
xvco   vdd 0 vctrl band4 band3 band2 band1 band0 rst vbn
+      ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vco
xbuf0  vdd 0 ph0p ph0n out0 d2s
xbuf1  vdd 0 ph1p ph1n out1 d2s
xbuf2  vdd 0 ph2p ph2n out2 d2s
xbuf3  vdd 0 ph3p ph3n out3 d2s
Cout0  out0 0 0.5f
Cout1  out1 0 0.5f
Cout2  out2 0 0.5f
Cout3  out3 0 0.5f
Cw0p   ph0p 0 {4*cwire}
Cw0n   ph0n 0 {4*cwire}
Cw1p   ph1p 0 {4*cwire}
Cw1n   ph1n 0 {4*cwire}
Cw2p   ph2p 0 {4*cwire}
Cw2n   ph2n 0 {4*cwire}
Cw3p   ph3p 0 {4*cwire}
Cw3n   ph3n 0 {4*cwire}

* ----------------------------------------------------------------------------
* Pump, filter and vctrl route
* ----------------------------------------------------------------------------
* The route load is the 30 um that the top's floorplan estimate gives vctrl.
xcp    vdd 0 low high low high trim4 trim3 trim2 trim1 trim0 low2 low2 low2 low2 vctrl cp
xlf    vctrl 0 filter
Cwvc   vctrl 0 {30*cwire}

* The steps are a behavioural source of time, because a source's breakpoints
* stalled the run at them with a time step of 2.5e-24 s.
* Each edge is a half cosine, so a step carries exactly charge_i x charge_w.
.func edge_of(x) {x <= 0 ? 0 : (x >= charge_e ? 1 : 0.5 - 0.5*cos(pi*x/charge_e))}
.func pulse_at(t0) {edge_of(time - t0) - edge_of(time - t0 - charge_w)}
Bq     0 vctrl i={charge_i*(pulse_at(first_at) - pulse_at(second_at))}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* vctrl and the filter's integrating node start at the lock point, and vbn
* starts settled, since its filter takes microseconds.
.ic v(vctrl)={vlock} v(xlf.zero)={vlock} v(vbn)={vbn_start}
.save v(vctrl) v(xlf.zero) v(ph0p) v(ph0n)

.options method=trap
.tran 1p {tstop} 0 {tmax} uic

* The run stops just past tend, short of tstop, where runs that reached
* tstop itself stalled in the same way.
.control
stop when time > $&tend
run
let last = time[length(time)-1]
echo "sim_end_s = $&last"
echo "sim_stop_s = $&tend"
echo "charge_c = $&charge_c"
echo "first_at_s = $&first_at"
echo "second_at_s = $&second_at"
echo "charge_w_s = $&charge_w"
set filetype=binary
write node.raw v(vctrl) v(xlf.zero) v(ph0p) v(ph0n)
.endc
.end
