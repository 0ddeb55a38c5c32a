// ============================================================================
// lor_detect.sv  Loss-of-reference detector on the divider clock
// ============================================================================
`timescale 1ps / 1fs

module lor_detect (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic div_mid,
    input  logic div_rst_n,
    input  logic lock,
    input  logic recover,
    output logic hold,
    output logic lor
);

    logic ref_toggle;
    logic ref_sample;
    logic primed;
    logic missing;
    logic missed;
    logic hold_miss;
    logic lock_sync;
    logic recover_sync;

    // ------------------------------------------------------------------------
    // Reference toggle
    // ------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= !ref_toggle;
    end

    // ------------------------------------------------------------------------
    // Controls from the reference domain
    // ------------------------------------------------------------------------
    sync_bit #(.WIDTH(2)) u_control_sync (
        .clk   (div_mid),
        .rst_n (div_rst_n),
        .d     ({lock, recover}),
        .q     ({lock_sync, recover_sync})
    );

    // ------------------------------------------------------------------------
    // Missing toggles
    // ------------------------------------------------------------------------
    // ref_toggle enters hold, lor and the sample flop through one flop stage
    // and no synchroniser, so that hold rises on the first div_mid edge after
    // a missing reference edge. In lock each reference edge lies half a
    // divider period from the div_mid sample, far from any setup window. Out
    // of lock an edge on the sample can be taken as old by one flop and as new
    // by another, which adds or drops one missing sample and never makes two
    // in a row.
    assign missing = primed && ref_toggle == ref_sample;

    always_ff @(posedge div_mid or negedge div_rst_n) begin
        if (!div_rst_n) begin
            ref_sample <= 1'b0;
            primed     <= 1'b0;
            missed     <= 1'b0;
            hold_miss  <= 1'b0;
            lor        <= 1'b0;
        end else begin
            ref_sample <= ref_toggle;
            primed     <= 1'b1;

            if (recover_sync) begin
                missed    <= 1'b0;
                hold_miss <= 1'b0;
                lor       <= 1'b0;
            end else begin
                missed    <= missing;
                hold_miss <= missing && (hold_miss || lock_sync);
                if (missing && missed)
                    lor <= 1'b1;
            end
        end
    end

    assign hold = hold_miss || lor;

endmodule
