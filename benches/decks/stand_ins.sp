* ============================================================================
* stand_ins.sp  Behavioural stand-ins for bringing up the loop
* ============================================================================
* Bench use only. Each subcircuit has the ports of the block that it stands
* in for, so the loop deck can swap one block at a time. The divider stand-ins
* divide by 16 alone (load 8).

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
.subckt bias vdd vss en vbn vbp
Bvbn vbn vss v = {0.35}*v(en)/{vdd}
Bvbp vbp vss v = v(vdd) - {0.35}*v(en)/{vdd}
.ends bias

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* First-order tanh stages whose time constant follows the wanted tuning law,
* f = (1.9 GHz + band * 0.18 GHz) * (1 - 0.85 * (vctrl - 0.325)), falling
* with vctrl as the transistor ring does.
.subckt vco_behav_stage vdd vss inp inn outp outn rate reset sign=1
.param swing=0.3 gain=12 cap=1f
Bp vss outp i = {cap}*v(rate)*(0.35 + (1-v(reset))*{swing}*tanh({gain}*(v(inp)-v(inn))) + v(reset)*{sign}*{swing} - v(outp))
Bn vss outn i = {cap}*v(rate)*(0.35 - (1-v(reset))*{swing}*tanh({gain}*(v(inp)-v(inn))) - v(reset)*{sign}*{swing} - v(outn))
Cp outp vss {cap}
Cn outn vss {cap}
Rp outp vss 1g
Rn outn vss 1g
.ends vco_behav_stage

.subckt vco vdd vss vctrl band4 band3 band2 band1 band0 ring_reset vbn
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
.param calibration=1.29
Bcode code vss v = (16*v(band4) + 8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/{vdd}
Brate rate vss v = {calibration}*6.2832e9*(1.9 + 0.18*v(code))*(1 - 0.85*(v(vctrl) - 0.325))
Breset reset vss v = v(ring_reset)/{vdd}
x0 vdd vss ph3n ph3p ph0p ph0n rate reset vco_behav_stage sign=1
x1 vdd vss ph0p ph0n ph1p ph1n rate reset vco_behav_stage sign=-1
x2 vdd vss ph1p ph1n ph2p ph2n rate reset vco_behav_stage sign=1
x3 vdd vss ph2p ph2n ph3p ph3n rate reset vco_behav_stage sign=-1
.ends vco

* ----------------------------------------------------------------------------
* Ring buffer
* ----------------------------------------------------------------------------
.subckt d2s vdd vss inp inn out
Bout outi vss v = {vdd}*0.5*(1 + tanh(20*(v(inp) - v(inn))))
Rout outi out 200
.ends d2s

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
.model sti_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model sti_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.model sti_tff d_tff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model sti_one d_pullup(load=1e-15)
.model sti_zero d_pulldown(load=1e-15)

.subckt prescaler vdd vss clk q qb
aclk [clk] [dclk] sti_adc
aone one sti_one
azero zero sti_zero
atff one dclk zero zero dq dqb sti_tff
aout [dq dqb] [q qb] sti_dac
.ends prescaler

.subckt counter vdd vss clk load3 load2 load1 load0 rst div div_mid
aclk [clk rst] [dclk drst] sti_adc
aone one sti_one
azero zero sti_zero
a1 one dclk zero drst q1 q1b sti_tff
a2 one q1b zero drst q2 q2b sti_tff
a3 one q2b zero drst q3 q3b sti_tff
aout [q3 q3b] [div div_mid] sti_dac
.ends counter

* ----------------------------------------------------------------------------
* Phase detector
* ----------------------------------------------------------------------------
.model sti_dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model sti_and d_and(rise_delay=30e-12 fall_delay=30e-12)
.model sti_or d_or(rise_delay=1e-12 fall_delay=1e-12)

.subckt pfd vdd vss ref div rst up upb dn dnb
ain [ref div rst] [dref ddiv drst] sti_adc
aone one sti_one
azero zero sti_zero
aand [dup ddn] both sti_and
aor [both drst] clear sti_or
aup one dref zero clear dup dupb sti_dff
adn one ddiv zero clear ddn ddnb sti_dff
aout [dup dupb ddn ddnb] [up upb dn dnb] sti_dac
.ends pfd

* ----------------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------------
.subckt cp vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0
+ hold force_lo force_mid force_hi vctrl
Bpump vss vctrl i = 2.5u*(16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/{vdd}
+ * (1 - v(hold)/{vdd}) * (v(up) - v(dn))/{vdd}
.ends cp

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
.subckt clock_gate vdd vss clk en out
Bout outi vss v = v(clk)*(v(en) > {vdd/2} ? 1 : 0)
Rout outi out 100
.ends clock_gate
