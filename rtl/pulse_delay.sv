// ============================================================================
// pulse_delay.sv  Delayed copy of a PFD pulse
// ============================================================================
`timescale 1ps / 1fs

module pulse_delay #(
    parameter int DELAY_PS = 200,
    /* verilator lint_off UNUSEDPARAM */ parameter int STAGES = 4  // used under SYNTHESIS only
    /* verilator lint_on UNUSEDPARAM */
) (
    input  logic pulse,
    output logic delayed
);

`ifdef SYNTHESIS

    // Hold buffers of about 50 ps each at tt (70 ps at ss). The chain must
    // stay as drawn, so the flow has to keep these instances untouched.
    logic [STAGES:0] chain;

    assign chain[0] = pulse;

    for (genvar i = 0; i < STAGES; i++) begin : g_stage
        HB4xp67_ASAP7_75t_R u_stage (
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
