// ============================================================================
// pulse_delay.sv  Delayed copy of a PFD pulse
// ============================================================================
`timescale 1ps / 1fs

module pulse_delay #(
    parameter int DELAY_PS = 200,
    /* verilator lint_off UNUSEDPARAM */ parameter int STAGES = 15  // used under SYNTHESIS only
    /* verilator lint_on UNUSEDPARAM */
) (
    input  logic pulse,
    output logic delayed
);

`ifdef SYNTHESIS

    // Fifteen BUFx12 give about 228 ps at the fast and 434 ps at the slow
    // library corner, inside the 200 to 450 ps window. The XNOR and the
    // flop's setup take about 30 ps off the chain, so the widest clean pulse
    // stays near 200 ps at the fast corner, where fourteen stages left it
    // at 184 to 194 ps. Their delay ratio of 1.90 between the corners leaves
    // margin at both ends, where the hold buffers at 2.07 would not, and
    // their strong drive keeps wire load from moving it. The flow removes
    // buffers, so it holds these stages with set_dont_touch.
    logic [STAGES:0] chain;

    assign chain[0] = pulse;

    for (genvar i = 0; i < STAGES; i++) begin : g_stage
        BUFx12_ASAP7_75t_R u_stage (
            .A (chain[i]),
            .Y (chain[i+1])
        );
    end

    assign delayed = chain[STAGES];

`else

    // Transport delay: one delayed assignment for each edge keeps both edges
    // of a pulse narrower than the delay.
    initial delayed = 1'b0;

    always @(posedge pulse) delayed <= #(DELAY_PS) 1'b1;
    always @(negedge pulse) delayed <= #(DELAY_PS) 1'b0;

`endif

endmodule
