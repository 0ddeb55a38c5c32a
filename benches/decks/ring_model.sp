* ============================================================================
* ring_model.sp  Behavioural ring, dividers and clock gate
* ============================================================================
* The ring runs at the frequency that the band's tuning curve gives at vctrl,
* with its phase integrated by d_osc, and the state machine of DIVIDER_STATES
* divides it as the prescaler and counter do for each load. ctune stands for the capacitance that the ring's
* tuning input and the pump's output add to vctrl beyond the filter's C2 and
* the route.
.subckt ring_model vdd vss vctrl ring_reset gate_en load3 load2 load1 load0 clk_out div div_mid
Ctune  vctrl  vss  CTUNE

* ring
aosc   vctrl  osc  ring_osc
.model ring_osc d_osc(cntl_array=[CURVE_VOLTAGES] freq_array=[CURVE_FREQUENCIES]
+                     duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* controls
* The ring restarts on a whole cycle, as the stopped transistor ring does, so
* the reset's release is taken on a falling edge of the free-running phase.
ain    [ring_reset gate_en load3 load2 load1 load0] [reset gate l3 l2 l1 l0] ring_in
ainv   reset  running  ring_not
aoscb  osc    oscb     ring_not
arun   running oscb null null started null ring_flop
aclk   [osc started]  clk  ring_and
aout   [clk gate]     out  ring_and
.model ring_in   adc_bridge(in_low=VDD_HALF in_high=VDD_HALF rise_delay=1e-12 fall_delay=1e-12)
.model ring_not  d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model ring_and  d_and(rise_delay=1e-12 fall_delay=1e-12)
.model ring_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)

* dividers
adiv   [l3 l2 l1 l0] clk reset [divd midd] divider
.model divider d_state(clk_delay=20e-12 reset_delay=1e-12 state_file="DIVIDER_STATES" reset_state=0)

* outputs
abrg   [divd midd out] [div div_mid clk_out] ring_out
.model ring_out dac_bridge(out_low=0 out_high=VDD_FULL t_rise=20p t_fall=20p)
.ends ring_model
