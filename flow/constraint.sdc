# ============================================================================
# constraint.sdc  Timing constraints of the PLL logic (ps, fF)
# ============================================================================

current_design pll_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
set ref_period 4000.0

# div_mid is fastest while the band search probes the top band at ff with the
# smallest ratio: range_high of 6.29 GHz at ff (blocks bench of the sign-off
# run of commit ce81ffc, schematic) over 12 is 524 MHz, or 1908 ps.
set div_period 1900.0

create_clock -name ref     -period $ref_period [get_ports ref_clk]
create_clock -name div_mid -period $div_period [get_ports div_mid]

# The PFD pulses clock the lock detector's wide-pulse flops through the delay
# chains, at most once a reference cycle each.
create_clock -name up_pulse -period $ref_period [get_ports up]
create_clock -name dn_pulse -period $ref_period [get_ports dn]

# Every crossing between these clocks goes through a synchroniser or is read
# once its synchronised flag has settled (rtl/README.md, section 3).
set_clock_groups -asynchronous \
    -group [get_clocks ref] \
    -group [get_clocks div_mid] \
    -group [get_clocks up_pulse] \
    -group [get_clocks dn_pulse]

# Each wide-pulse flop samples the level of its own pulse one chain delay
# after the pulse rose. That sample is the pulse-width test itself, and its
# result is synchronised into ref, so the port-to-D path gets no setup or
# hold check. The flops' own toggle paths stay timed.
set_false_path -from [get_ports up] -to [get_clocks up_pulse]
set_false_path -from [get_ports dn] -to [get_clocks dn_pulse]

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# ----------------------------------------------------------------------------
# Register port
# ----------------------------------------------------------------------------
# The host drives and samples the port on ref. Each side takes 40% of the
# period, which leaves a fifth for the address-to-rdata decode.
set bus_delay [expr {0.4 * $ref_period}]
set bus_inputs [get_ports {addr[*] wdata[*] we}]

set_input_delay  -clock ref -max $bus_delay $bus_inputs
set_input_delay  -clock ref -min 0.0        $bus_inputs
set_output_delay -clock ref -max $bus_delay [get_ports {rdata[*]}]
set_output_delay -clock ref -min 0.0        [get_ports {rdata[*]}]

# ----------------------------------------------------------------------------
# Analog controls
# ----------------------------------------------------------------------------
# The ring, pump, PFD and clock gate take their controls by the next
# reference edge, pfd_rst half a period after its falling-edge flop. A
# quarter period is left for the wires and the analog input.
set control_delay [expr {0.25 * $ref_period}]
set controls [get_ports {band[*] trim[*] load[*] ring_reset bias_en hold
                         force_lo force_mid force_hi pfd_rst gate_en lock
                         lor fault}]

set_output_delay -clock ref -max $control_delay $controls
set_output_delay -clock ref -min 0.0            $controls

# lor reaches these outputs straight from its div_mid flop, so they are
# bounded on div_mid as well.
set lor_outputs [get_ports {hold force_mid gate_en lock lor}]

set_output_delay -clock div_mid -max [expr {0.25 * $div_period}] $lor_outputs -add_delay
set_output_delay -clock div_mid -min 0.0 $lor_outputs -add_delay

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# rst_n is asserted asynchronously and released through a two-flop
# synchroniser in each domain. Its release is bounded to a quarter reference
# period and has no hold check.
set_max_delay [expr {0.25 * $ref_period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
