Clock gate switching bench
* ============================================================================
* gate.sp  Clock gate runt pulses while gate_en switches
* ============================================================================
.include header.spice
.include cells.spice

.param en_delay_ps = 0      $ set by the bench
.param en_rise     = 1      $ set by the bench
.param fclk_ghz    = 4.0    $ set by the bench

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* en_delay_ps places the 50% point of the enable source edge after the start
* of a clock source rising edge. The gate switches two to three cycles later.
.param period = {1e-9/fclk_ghz}
.param t_en   = {10*period + en_delay_ps*1e-12}
.param t_stop = {t_en + 8*period}
.param t_from = {t_en - period}
.csparam period = {period}
.csparam t_en   = {t_en}
.csparam t_stop = {t_stop}
.csparam t_from = {t_from}
.csparam v_half = {vdd/2}
.csparam en_up  = {en_rise}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The gate has its own supply so that idd holds only the gate and its driver.
* Both supplies ramp up from zero, because the operating point at full supply
* fails to converge at ss and -40 C. Ten clock cycles pass before the enable
* edge, so the synchroniser has settled by then.
Vdd    vdd    0      PWL(0 0 200p {vdd})
Vgate  vgate  0      PWL(0 0 200p {vdd})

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

* ----------------------------------------------------------------------------
* gate_en from the logic
* ----------------------------------------------------------------------------
* The source carries the inverse of gate_en, which the inverter restores.
Ven    ensrc  0      PULSE({en_rise*vdd} {(1-en_rise)*vdd} {t_en-10p} 20p 20p 1u 2u)
Ren    ensrc  enin   100
Ne1n   en     enin   0      0      nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ logic output of minimum size
Ne1p   en     enin   vdd    vdd    pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ logic output of minimum size
Cenin  enin   0      {cwire}

* ----------------------------------------------------------------------------
* Gate under test
* ----------------------------------------------------------------------------
Xgate  vgate  0      clk    en     out    clock_gate
Cload  out    0      10f

.options method=trap

.control
set noaskquit
tran 0.5p $&t_stop 0 0.5p

* run must reach its end
let t_last = 0
let t_last = time[length(time)-1]
if t_last < t_stop - 1p
  echo "gate: transient stopped at $&t_last"
  quit 1
end

* 50% crossings of out from one period before the enable edge
let count = 0
let min_pulse = 1
let t_prev = -1
let index = 1
while index <= 40
  let t_cross = -1
  meas tran t_cross when v(out)=$&v_half cross=$&index from=$&t_from to=$&t_stop
  if t_cross < 0
    break
  end
  if t_prev < 0
    let t_first = t_cross
  end
  if t_prev > 0
    let width = t_cross - t_prev
    if width < min_pulse
      let min_pulse = width
    end
  end
  let t_prev = t_cross
  let count = count + 1
  let index = index + 1
end
if count < 2
  echo "gate: out does not switch in the window"
  quit 1
end

* largest swing of out while the gate is shut
if en_up > 0
  let t_shut_from = t_from
  let t_shut_to = t_first - period/4
else
  let t_shut_from = t_prev + period/4
  let t_shut_to = t_stop
end
let peak_shut = 1
meas tran peak_shut max v(out) from=$&t_shut_from to=$&t_shut_to
if peak_shut > 0.9
  echo "gate: no shut interval measured"
  quit 1
end

* supply current and duty over four enabled cycles
if en_up > 0
  let t_on = t_stop - 4*period
else
  let t_on = t_en - 6*period
end
let t_off = t_on + 4*period
let idd_avg = -1
let t_rise1 = -1
let t_rise2 = -1
let t_fall1 = -1
meas tran idd_avg avg i(vgate) from=$&t_on to=$&t_off
meas tran t_rise1 when v(out)=$&v_half rise=1 from=$&t_on to=$&t_off
meas tran t_rise2 when v(out)=$&v_half rise=2 from=$&t_on to=$&t_off
meas tran t_fall1 when v(out)=$&v_half fall=1 from=$&t_rise1 to=$&t_off
if idd_avg > -1e-6
  echo "gate: no supply current measured"
  quit 1
end
if t_rise1 < 0 | t_rise2 < 0 | t_fall1 < 0
  echo "gate: no enabled pulse measured"
  quit 1
end

let min_pulse_ps = min_pulse*1e12
let idd_ma = -idd_avg*1e3
let duty_pct = 100*(t_fall1 - t_rise1)/(t_rise2 - t_rise1)
let crossings = count
let shut_peak_mv = peak_shut*1e3
echo "min_pulse_ps = $&min_pulse_ps"
echo "idd_ma = $&idd_ma"
echo "duty_pct = $&duty_pct"
echo "crossings = $&crossings"
echo "shut_peak_mv = $&shut_peak_mv"
quit 0
.endc
.end
