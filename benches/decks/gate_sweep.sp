Clock gate enable sweep bench
* ============================================================================
* gate_sweep.sp  Clock gate output while gate_en toggles at stepped phases
* ============================================================================
.include header.spice
.include cells.spice

.param fclk_ghz    = 4.0    $ set by the bench
.param t_stop      = 36n    $ set by the bench
.param t_step      = 1p     $ set by the bench

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The bench places each toggle of gate_en at its own phase of the clock
* period, given at the 50% point of its source edge.
.param period = {1e-9/fclk_ghz}
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The supply ramps up from zero, because the operating point at full supply
* fails to converge at ss and -40 C (doc/notes/clock_gate-operating-point.md).
Vdd    vdd    0      PWL(0 0 200p {vdd})

* ----------------------------------------------------------------------------
* Clock from the output buffer
* ----------------------------------------------------------------------------
Vclk   cksrc  0      PULSE(0 {vdd} 0 20p 20p {period/2-20p} {period})
Rclk   cksrc  ckin   100
Nk1n   ckmid  ckin   0      0      nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ fanout of two into the last stage
Nk1p   ckmid  ckin   vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ fanout of two into the last stage
Nk2n   clk    ckmid  0      0      nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n  $ output stage of the buffer
Nk2p   clk    ckmid  vdd    vdd    pmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n  $ output stage of the buffer
Cckin  ckin   0      {cwire}
Cckmid ckmid  0      {cwire}
Cwclk  clk    0      {10*cwire}                              $ clk_vco route, as in pll.sp

* ----------------------------------------------------------------------------
* gate_en from the logic
* ----------------------------------------------------------------------------
* The source carries the inverse of gate_en, which the inverter restores.
* The bench writes it to enable.spice as a PWL through the run's toggles.
.include enable.spice
Ren    ensrc  enin   100
Ne1n   en     enin   0      0      nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ logic output of minimum size
Ne1p   en     enin   vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ logic output of minimum size
Cenin  enin   0      {cwire}
Cwen   en     0      {20*cwire}                              $ gate_en route, as in pll.sp

* ----------------------------------------------------------------------------
* Gate under test
* ----------------------------------------------------------------------------
Xgate  vdd    0      clk    en     out    clock_gate
Cload  out    0      10f
Cwout  out    0      {10*cwire}                              $ clk_out route, as in pll.sp

.options method=trap

.control
set noaskquit
let t_last = 0
save v(out) v(en) v(clk)
tran $&t_step $&t_stop 0 $&t_step

* run must reach its end
let t_last = time[length(time)-1]
echo "sim_end_s = $&t_last"
if t_last < t_stop - 1p
  echo "gate_sweep: transient stopped at $&t_last"
  quit 1
end

* The bench finds every crossing in gate.dat, because a meas of a crossing
* that never came would keep its old value.
set wr_singlescale
set wr_vecnames
wrdata gate.dat v(out) v(en) v(clk)
quit 0
.endc
.end
