PLL closed loop on transistors, started and watched by the real logic
* ============================================================================
* loop.sp  Whole transistor loop under the logic through d_cosim
* ============================================================================

.include header.spice
.include cells.spice
.include top.spice
.include bias.spice

.param tstop=1u      $ set by the bench
.param tmax=4p       $ set by the bench
.param preset=0.35   $ set by the bench

.param edge=20p
.csparam level={0.5*vdd}
.csparam tstop={tstop}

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
* The IP draws from vdd alone; bench drivers use vbench, so power reads the
* IP only.
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Reference input
* ----------------------------------------------------------------------------
* The source's 1 kohm and 10 fF give 10 ps edges at the driver. A bare
* 100 ohm into one gate made a sub-picosecond node that stalled the time step.
Vref   refsrc 0 pulse(0 {vdd} 1n {edge} {edge} {2n-edge} 4n)
Rref   refsrc refa 1k
Cref   refa   0 10f
xrefa  vbench 0 refa refb bench_inv
xrefb  vbench 0 refb ref  bench_inv

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* pll_ctrl_cosim.so is built by the bench in the run folder. The bridges'
* delays and edges are set here, since the defaults (1 ns) would shift every
* logic edge by a quarter of a reference period. rst_n falls at 0.1 ns, so
* that the logic sees an asserting edge, and rises at 0.5 ns.
Vrst   rstsrc 0 pulse({vdd} 0 0.1n {edge} {edge} 0.4n 1)

.model logic_in  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise={edge} t_fall={edge})
.model logic     d_cosim(simulation="./pll_ctrl_cosim.so" delay=20p)

ain    [ref rstsrc div_mid up dn] [ref_d rst_d div_mid_d up_d dn_d] logic_in
alogic [ref_d div_mid_d up_d dn_d rst_d]
+      [band4_b band3_b band2_b band1_b band0_b trim4_b trim3_b trim2_b trim1_b trim0_b
+       load3_b load2_b load1_b load0_b ring_reset_b bias_en_b hold_b force_lo_b force_mid_b
+       force_hi_b pfd_rst_b gate_en_b lock_d lor_d fault_d] logic
aout   [band4_b band3_b band2_b band1_b band0_b trim4_b trim3_b trim2_b trim1_b trim0_b
+       load3_b load2_b load1_b load0_b ring_reset_b bias_en_b hold_b force_lo_b force_mid_b
+       force_hi_b pfd_rst_b gate_en_b lock_d lor_d fault_d]
+      [band4_a band3_a band2_a band1_a band0_a trim4_a trim3_a trim2_a trim1_a trim0_a
+       load3_a load2_a load1_a load0_a ring_reset_a bias_en_a hold_a force_lo_a force_mid_a
+       force_hi_a pfd_rst_a gate_en_a lock lor fault] logic_out

* Each drive leaves the logic inverted and reaches its input through one
* bench inverter.
xib4   vbench 0 band4_a      band4      bench_inv
xib3   vbench 0 band3_a      band3      bench_inv
xib2   vbench 0 band2_a      band2      bench_inv
xib1   vbench 0 band1_a      band1      bench_inv
xib0   vbench 0 band0_a      band0      bench_inv
xit4   vbench 0 trim4_a      trim4      bench_inv
xit3   vbench 0 trim3_a      trim3      bench_inv
xit2   vbench 0 trim2_a      trim2      bench_inv
xit1   vbench 0 trim1_a      trim1      bench_inv
xit0   vbench 0 trim0_a      trim0      bench_inv
xil3   vbench 0 load3_a      load3      bench_inv
xil2   vbench 0 load2_a      load2      bench_inv
xil1   vbench 0 load1_a      load1      bench_inv
xil0   vbench 0 load0_a      load0      bench_inv
xiring vbench 0 ring_reset_a ring_reset bench_inv
xien   vbench 0 bias_en_a    bias_en_logic bench_inv

* The bench cuts the logic's bias wait to a few cycles. On the chip the wait
* of 3072 reference cycles (12.29 us) lets the vbn filter (1.3 us) settle
* with the bias enabled, so here the bias is enabled from the start and vbn
* starts at its operating point. Driven from the logic, the bias was off
* for the first nanosecond of reset; vbn then rose through the filter for
* the whole run, and the ring's drift held the tt loop 15 ps off
* (doc/notes/loop-tt-static-offset.md). The logic's own bias_en drives
* bias_en_logic, which the bench checks.
Vbiasen bias_en 0 {vdd}
xihd   vbench 0 hold_a       hold       bench_inv
xiflo  vbench 0 force_lo_a   force_lo   bench_inv
xifmi  vbench 0 force_mid_a  force_mid  bench_inv
xifhi  vbench 0 force_hi_a   force_hi   bench_inv
xiprst vbench 0 pfd_rst_a    pfd_rst    bench_inv
xigat  vbench 0 gate_en_a    gate_en    bench_inv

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

* vctrl starts at the middle force level, where the logic holds it until the
* release. The filter's integrating node starts above or below it by the
* bench's preset, so that the force's pull through R leaves it near the
* lock point at the release.
.ic v(vctrl)={0.5*vdd} v(xpll.xlf.zero)={preset}
.ic v(xpll.vbn)={vbn_start}   $ vbn starts settled, its filter takes microseconds

* Only the vectors that the deck and the bench read are kept.
.save v(ref) v(div) v(div_mid) v(clk_out) v(vctrl) v(up) v(dn) i(vdd) v(hold)
+     v(pfd_rst) v(ring_reset) v(gate_en) v(lock) v(lor) v(fault) v(bias_en_logic) v(xpll.xlf.zero)

.options method=trap
.tran 1p {tstop} 0 {tmax} uic

.control
* ----------------------------------------------------------------------------
* Release
* ----------------------------------------------------------------------------
* The run stops where the ring stops for the release (the second rise of
* ring_reset), and then on the counter's early div edge after its restart,
* where the bench moves the reference for the first comparison. A run too
* short for the release (the 0.2 ns elaboration) runs straight through.
if tstop lt 100n
  run
else
  stop when time = 2n
  run
  delete all
  stop when v(ring_reset) < $&level
  resume
  delete all
  stop when v(ring_reset) > $&level
  resume
  delete all
  stop when v(ring_reset) < $&level
  resume
  delete all
  stop when v(div) > $&level
  resume
  delete all
end

* The bench takes over from here through ngspice's pipe mode. It aligns the
* reference, waits for lock, stops every 20 reference cycles until its
* checks pass, steps the reference and writes the vectors.
echo loop_ready
.endc
.end
