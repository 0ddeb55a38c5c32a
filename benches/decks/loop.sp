PLL closed loop on transistors, preset band and control voltage
* ============================================================================
* loop.sp  Whole transistor loop from a preset band
* ============================================================================

.include header.spice
.include cells.spice
.include top.spice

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
.param l3=1        $ set by the bench
.param l2=0        $ set by the bench
.param l1=0        $ set by the bench
.param l0=0        $ set by the bench
.param vpreset=0.3 $ set by the bench
.param kvco=-3.0   $ set by the bench
.param tstop=20n   $ set by the bench
.param tmax=5p     $ set by the bench

.param edge=20p

* ----------------------------------------------------------------------------
* Bench inverter
* ----------------------------------------------------------------------------
.subckt bench_inv vdd vss a y
Nbp y a vdd vdd pmos_lvt l=20n nfin=4
Nbn y a vss vss nmos_lvt l=20n nfin=3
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
* Control levels
* ----------------------------------------------------------------------------
* Each input is driven by an inverter from the opposite level.
.subckt bench_level vbench y bit=0
Vlevel a 0 {vdd*(1-bit)}
xinv   vbench 0 a y bench_inv
.ends bench_level

xlb4  vbench band4     bench_level bit={b4}
xlb3  vbench band3     bench_level bit={b3}
xlb2  vbench band2     bench_level bit={b2}
xlb1  vbench band1     bench_level bit={b1}
xlb0  vbench band0     bench_level bit={b0}
xlt4  vbench trim4     bench_level bit={t4}
xlt3  vbench trim3     bench_level bit={t3}
xlt2  vbench trim2     bench_level bit={t2}
xlt1  vbench trim1     bench_level bit={t1}
xlt0  vbench trim0     bench_level bit={t0}
xll3  vbench load3     bench_level bit={l3}
xll2  vbench load2     bench_level bit={l2}
xll1  vbench load1     bench_level bit={l1}
xll0  vbench load0     bench_level bit={l0}
xlen  vbench bias_en   bench_level bit=1
xlhd  vbench hold      bench_level bit=0
xlflo vbench force_lo  bench_level bit=0
xlfmi vbench force_mid bench_level bit=0
xlfhi vbench force_hi  bench_level bit=0
xlgat vbench gate_en   bench_level bit=1

* The ring leaves reset at 1 ns. The PFD stays in reset until the control
* block below moves its release, and the reference, to the divider's edges.
Vring  ringsrc 0 pulse(0 {vdd} 1n {edge} {edge} 1 2)
xring  vbench 0 ringsrc ring_reset bench_inv
Vprst  prstsrc 0 pulse(0 {vdd} 1 {edge} {edge} 1 2)
xprst  vbench 0 prstsrc pfd_rst bench_inv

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

.ic v(vctrl)={vpreset} v(xpll.xlf.zero)={vpreset}

* ----------------------------------------------------------------------------
* Preset
* ----------------------------------------------------------------------------
* Until the release the bench holds vctrl and the filter's integrating node at
* the preset through 100 ohm, so the charge that the ring's start couples into
* vctrl does not move the ring off the preset frequency. The control block
* first moves the preset by the divider's measured frequency error over the
* ring's gain (kvco, GHz/V, on a dummy node), since the tuning curve comes
* from the ring deck's loads, and opens both at the release.
Vpre   preset 0 {vpreset}
Vkvco  kvco   0 {kvco}
Rprev  preset vctrl 100
Rprez  preset xpll.xlf.zero 100

.options method=trap
.tran 1p {tstop} 0 {tmax} uic

.control
* Preset and alignment. The run stops at 44 ns to correct the preset from the
* divider's 6th to 10th edges, and again at 54 ns, after the pump's bias has
* settled with the PFD held. The reference is then moved
* so that an edge falls 50 ps before a divider edge, and the PFD is released
* a quarter period after the divider edge before that. The reference driver's
* own delay is taken from its first edge.
stop when time = 44n
run
let tnow = time[length(time)-1]
if tnow ge 43.9n
  let half = 0.5*v(vdd)[0]
  let level = v(vdd)[0]
  meas tran tsix when v(div)=$&half rise=6
  meas tran tten when v(div)=$&half rise=10
  let fring = 64/(tten - tsix)
  let gain = v(kvco)[0]*1e9
  let vnew = v(preset)[0] + (4e9 - fring)/gain
  let fring_ghz = fring/1e9
  echo "preset_ring_ghz = $&fring_ghz"
  echo "preset_corrected_v = $&vnew"
  alter vpre dc = $&vnew
  stop when time = 54n
  resume
  meas tran tdiv when v(div)=$&half rise=last
  meas tran tfirst when v(ref)=$&half rise=1
  let delay = tfirst - 1n
  let next = tdiv + 4n
  while next - 3n lt 54.1n
    let next = next + 4n
  end
  let release = next - 3n
  let tnew = next - 50p - delay
  echo "release_s = $&release"
  echo "reference_s = $&tnew"
  alter @vref[pulse] = [ 0 $&level $&tnew 20p 20p 1.98n 4n ]
  alter @vprst[pulse] = [ 0 $&level $&release 20p 20p 1 2 ]
  let opening = release - 20p
  stop when time = $&opening
  resume
  alter rprev = 1e15
  alter rprez = 1e15
  resume
end
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(div) v(div_mid) v(clk_out) v(vctrl) v(up) v(dn) i(vdd)
rusage time
.endc
.end
