// ============================================================================
// band_search.sv  Upward band search by frequency count
// ============================================================================
`timescale 1ps / 1fs

module band_search #(
    parameter int TARGET       = 128,
    parameter int SETTLE_START = 64,
    parameter int SETTLE_STEP  = 16,
    parameter int RING_RESET   = 8,
    parameter int TRIES        = 3
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [1:0]  ratio_index,
    input  logic        step_up,
    input  logic        step_down,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    output logic        ring_reset,
    output logic [4:0]  band,
    output logic        done,
    output logic        fail
);

    `include "band_limits.svh"

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] RESET  = 3'd1;
    localparam logic [2:0] SETTLE = 3'd2;
    localparam logic [2:0] COUNT  = 3'd3;
    localparam logic [2:0] FOUND  = 3'd4;
    localparam logic [2:0] FAILED = 3'd5;

    logic [2:0]  state;
    logic [6:0]  timer;
    logic [1:0]  failures;
    logic [11:0] previous;
    logic        have_previous;

    logic [19:0] range;
    logic [11:0] count_min;
    logic [11:0] count_max;
    logic        in_range;
    logic        passed;
    logic        lower_nearer;

    // ------------------------------------------------------------------------
    // Count checks
    // ------------------------------------------------------------------------
    assign range        = band_count_range(band, ratio_index);
    assign count_min    = {2'b00, range[9:0]};
    assign count_max    = {2'b00, range[19:10]};
    assign in_range     = count >= count_min && count <= count_max;
    assign passed       = count >= 12'(TARGET);
    assign lower_nearer = have_previous && (12'(TARGET) - previous) < (count - 12'(TARGET));

    assign done = state == FOUND;
    assign fail = state == FAILED;

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    // A count outside the band's range is a dead ring or an unwanted mode, so
    // the ring is reset and the same band counted again.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            failures      <= '0;
            previous      <= '0;
            have_previous <= 1'b0;
            band          <= '0;
            ring_reset    <= 1'b1;
            count_start   <= 1'b0;
        end else begin
            count_start <= 1'b0;

            if (!enable) begin
                state      <= IDLE;
                ring_reset <= 1'b1;
                if (step_up && band != 5'd31)
                    band <= band + 1'b1;
                else if (step_down && band != 5'd0)
                    band <= band - 1'b1;
            end else begin
                case (state)
                    IDLE: begin
                        band          <= '0;
                        failures      <= '0;
                        have_previous <= 1'b0;
                        ring_reset    <= 1'b1;
                        timer         <= 7'(RING_RESET - 1);
                        state         <= RESET;
                    end

                    RESET: begin
                        if (timer == '0) begin
                            ring_reset <= 1'b0;
                            timer      <= 7'(SETTLE_START - 1);
                            state      <= SETTLE;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    SETTLE: begin
                        if (timer == '0) begin
                            count_start <= 1'b1;
                            state       <= COUNT;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    COUNT: begin
                        if (count_done) begin
                            if (!in_range) begin
                                if (failures == 2'(TRIES - 1)) begin
                                    state <= FAILED;
                                end else begin
                                    failures   <= failures + 1'b1;
                                    ring_reset <= 1'b1;
                                    timer      <= 7'(RING_RESET - 1);
                                    state      <= RESET;
                                end
                            end else if (passed) begin
                                if (lower_nearer)
                                    band <= band - 1'b1;
                                state <= FOUND;
                            end else if (band == 5'd31) begin
                                state <= FOUND;
                            end else begin
                                previous      <= count;
                                have_previous <= 1'b1;
                                failures      <= '0;
                                band          <= band + 1'b1;
                                timer         <= 7'(SETTLE_STEP - 1);
                                state         <= SETTLE;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
