PLL on transistors for ten reference cycles, started in lock
* ============================================================================
* loop_cycles.sp  Transistor loop from lock, controls held by sources
* ============================================================================

.include header.spice
.include cells.spice
.include top.spice
.include bias.spice

.param tstop=100n    $ set by the bench
.param tmax=4p       $ set by the bench
.param vstart=0.35   $ set by the bench
.param zstart=0.35   $ set by the bench
.param b4=1          $ set by the bench
.param b3=0          $ set by the bench
.param b2=0          $ set by the bench
.param b1=0          $ set by the bench
.param b0=0          $ set by the bench
.param t4=1          $ set by the bench
.param t3=0          $ set by the bench
.param t2=0          $ set by the bench
.param t1=0          $ set by the bench
.param t0=0          $ set by the bench
.param l3=1          $ set by the bench
.param l2=0          $ set by the bench
.param l1=0          $ set by the bench
.param l0=0          $ set by the bench
.param ring_start=44n $ set by the bench

.param edge=20p
.csparam level={0.5*vdd}

* ----------------------------------------------------------------------------
* Bench inverter
* ----------------------------------------------------------------------------
.subckt bench_inv vdd vss a y
Nbp y a vdd vdd pmos_lvt l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n
Nbn y a vss vss nmos_lvt l=20n nfin=3   asej=2.754e-15 adej=2.754e-15 psej=285n   pdej=285n
.ends bench_inv

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Reference input
* ----------------------------------------------------------------------------
* The bench moves the pulse's delay once the divider runs.
Vref   refsrc 0 pulse(0 {vdd} 1n {edge} {edge} {2n-edge} 4n)
Rref   refsrc refa 1k
Cref   refa   0 10f
xrefa  vbench 0 refa refb bench_inv
xrefb  vbench 0 refb ref  bench_inv

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Each control reaches its input through one bench inverter, as the logic's
* outputs do in loop.sp. The codes are held at the start that the model's
* calibration picks, with no force. The pump's bias takes about 40 ns to
* come up from zero, and an operating point of the whole top does not
* converge, so the ring stays in reset and the pump on hold until
* ring_start. hold and the PFD's reset stay high until the bench moves
* the edges of Vhold and Vprst to times after its alignment.
Vb4    b4in   0 {vdd*(1-b4)}
Vb3    b3in   0 {vdd*(1-b3)}
Vb2    b2in   0 {vdd*(1-b2)}
Vb1    b1in   0 {vdd*(1-b1)}
Vb0    b0in   0 {vdd*(1-b0)}
Vt4    t4in   0 {vdd*(1-t4)}
Vt3    t3in   0 {vdd*(1-t3)}
Vt2    t2in   0 {vdd*(1-t2)}
Vt1    t1in   0 {vdd*(1-t1)}
Vt0    t0in   0 {vdd*(1-t0)}
Vl3    l3in   0 {vdd*(1-l3)}
Vl2    l2in   0 {vdd*(1-l2)}
Vl1    l1in   0 {vdd*(1-l1)}
Vl0    l0in   0 {vdd*(1-l0)}
Vlow   lowin  0 {vdd}
Vhigh  highin 0 0
Vring  ringin 0 pulse(0 {vdd} {ring_start} {edge} {edge} 1 2)
Vhold  holdin 0 pulse(0 {vdd} 1 {edge} {edge} 1 2)
Vprst  prstin 0 pulse(0 {vdd} 1 {edge} {edge} 1 2)

xib4   vbench 0 b4in   band4      bench_inv
xib3   vbench 0 b3in   band3      bench_inv
xib2   vbench 0 b2in   band2      bench_inv
xib1   vbench 0 b1in   band1      bench_inv
xib0   vbench 0 b0in   band0      bench_inv
xit4   vbench 0 t4in   trim4      bench_inv
xit3   vbench 0 t3in   trim3      bench_inv
xit2   vbench 0 t2in   trim2      bench_inv
xit1   vbench 0 t1in   trim1      bench_inv
xit0   vbench 0 t0in   trim0      bench_inv
xil3   vbench 0 l3in   load3      bench_inv
xil2   vbench 0 l2in   load2      bench_inv
xil1   vbench 0 l1in   load1      bench_inv
xil0   vbench 0 l0in   load0      bench_inv
xiring vbench 0 ringin ring_reset bench_inv
xien   vbench 0 highin bias_en    bench_inv
xihd   vbench 0 holdin hold       bench_inv
xiflo  vbench 0 lowin  force_lo   bench_inv
xifmi  vbench 0 lowin  force_mid  bench_inv
xifhi  vbench 0 lowin  force_hi   bench_inv
xiprst vbench 0 prstin pfd_rst    bench_inv
xigat  vbench 0 highin gate_en    bench_inv

* ----------------------------------------------------------------------------
* PLL
* ----------------------------------------------------------------------------
xpll vdd 0 ref ring_reset bias_en
+ band4 band3 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0
+ load3 load2 load1 load0
+ hold force_lo force_mid force_hi pfd_rst gate_en
+ vctrl clk_out up dn div div_mid pll
Cout clk_out 0 {10f*cscale}

* vctrl and the filter's integrating node start at the settling run's lock
* point, and vbn starts settled, since its filter takes microseconds.
.ic v(vctrl)={vstart} v(xpll.xlf.zero)={zstart} v(xpll.vbn)={vbn_start}

.save v(ref) v(div) v(clk_out) v(vctrl) v(up) v(dn) i(vdd) v(hold) v(pfd_rst) v(ring_reset)
+     v(xpll.xlf.zero)

.options method=trap
.tran 1p {tstop} 0 {tmax} uic

.control
* The run stops on the counter's first div edge after the ring leaves reset,
* where the bench aligns the reference and releases the PFD.
stop when time = 0.5n
run
delete all
stop when v(ring_reset) < $&level
resume
delete all
stop when v(div) > $&level
resume
delete all
echo loop_ready
.endc
.end
