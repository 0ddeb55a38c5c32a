// ============================================================================
// lock_detect.sv  Lock by clean reference cycles
// ============================================================================
`timescale 1ps / 1fs

module lock_detect #(
    parameter int LOCK_CYCLES = 256,
    parameter int DELAY_PS    = 200
) (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic div_mid,
    input  logic div_rst_n,
    input  logic rst_n,
    input  logic up,
    input  logic dn,
    input  logic enable,
    output logic lock,
    output logic slip
);

    logic [2:0] div_gray;
    logic       up_late;
    logic       dn_late;
    logic       up_wide;
    logic       dn_wide;

    logic [2:0] gray_sync;
    logic [1:0] wide_sync;
    logic [1:0] wide_previous;
    logic [2:0] edges;
    logic [2:0] edges_previous;
    logic [2:0] edges_delta;
    logic       clean;

    // The run counter holds LOCK_CYCLES without wrapping. It is never
    // narrower than nine bits, so the product count of 256 cannot truncate.
    localparam int RUN_BITS = ($clog2(LOCK_CYCLES + 1) > 9) ? $clog2(LOCK_CYCLES + 1) : 9;

    logic [RUN_BITS-1:0] run;

    function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
        gray_to_binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    function automatic logic [2:0] binary_to_gray(input logic [2:0] binary);
        binary_to_gray = binary ^ (binary >> 1);
    endfunction

    // ------------------------------------------------------------------------
    // Divider edge count
    // ------------------------------------------------------------------------
    // Gray code, so the reference side reads a value that is either the old
    // or the new one while an edge lands on its sample.
    always_ff @(posedge div_mid or negedge div_rst_n) begin
        if (!div_rst_n)
            div_gray <= '0;
        else
            div_gray <= binary_to_gray(gray_to_binary(div_gray) + 3'd1);
    end

    // ------------------------------------------------------------------------
    // Wide pulse flags
    // ------------------------------------------------------------------------
    // Each flop samples its own pulse one chain delay after the pulse rose
    // and toggles when the pulse is still high. A toggle is an event that the
    // reference side cannot miss, however short the flag stays.
    pulse_delay #(.DELAY_PS(DELAY_PS)) u_up_delay (
        .pulse   (up),
        .delayed (up_late)
    );

    pulse_delay #(.DELAY_PS(DELAY_PS)) u_dn_delay (
        .pulse   (dn),
        .delayed (dn_late)
    );

    always_ff @(posedge up_late or negedge rst_n) begin
        if (!rst_n)
            up_wide <= 1'b0;
        else if (up)
            up_wide <= !up_wide;
    end

    always_ff @(posedge dn_late or negedge rst_n) begin
        if (!rst_n)
            dn_wide <= 1'b0;
        else if (dn)
            dn_wide <= !dn_wide;
    end

    // ------------------------------------------------------------------------
    // Clean cycles
    // ------------------------------------------------------------------------
    sync_bit #(.WIDTH(3)) u_gray_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (div_gray),
        .q     (gray_sync)
    );

    sync_bit #(.WIDTH(2)) u_wide_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({up_wide, dn_wide}),
        .q     (wide_sync)
    );

    assign edges       = gray_to_binary(gray_sync);
    assign edges_delta = edges - edges_previous;
    assign clean       = edges_delta == 3'd1 && wide_sync == wide_previous;

    // ------------------------------------------------------------------------
    // Lock
    // ------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            edges_previous <= '0;
            wide_previous  <= '0;
            run            <= '0;
            lock           <= 1'b0;
            slip           <= 1'b0;
        end else begin
            edges_previous <= edges;
            wide_previous  <= wide_sync;

            if (!enable) begin
                run  <= '0;
                lock <= 1'b0;
                slip <= 1'b0;
            end else begin
                slip <= edges_delta != 3'd1;

                if (!clean) begin
                    run  <= '0;
                    lock <= 1'b0;
                end else if (run == RUN_BITS'(LOCK_CYCLES - 1)) begin
                    lock <= 1'b1;
                end else begin
                    run <= run + 1'b1;
                end
            end
        end
    end

endmodule
