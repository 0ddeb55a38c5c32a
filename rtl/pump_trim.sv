// ============================================================================
// pump_trim.sv  Gain count at two forced levels and pump trim
// ============================================================================
`timescale 1ps / 1fs

module pump_trim #(
    parameter int SETTLE     = 64,
    parameter int TRIM_K     = 1434,
    parameter int GAIN_MIN   = 46,     // the code would stop at 31 below this
    parameter int GAIN_MAX   = 1500,
    parameter int TRIM_RESET = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    output logic        force_lo,
    output logic        force_hi,
    output logic [11:0] count_lo,
    output logic [11:0] count_hi,
    output logic [4:0]  trim,
    output logic        done,
    output logic        fail
);

    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] LO_SETTLE = 3'd1;
    localparam logic [2:0] LO_COUNT  = 3'd2;
    localparam logic [2:0] HI_SETTLE = 3'd3;
    localparam logic [2:0] HI_COUNT  = 3'd4;
    localparam logic [2:0] DIVIDE    = 3'd5;
    localparam logic [2:0] TRIMMED   = 3'd6;
    localparam logic [2:0] FAILED    = 3'd7;

    localparam logic [16:0] LIMIT = 17'(2 * TRIM_K);

    logic [2:0]  state;
    logic [6:0]  timer;
    logic [11:0] gain;
    logic        gain_ok;
    logic [16:0] product;
    logic [4:0]  code;

    assign gain    = count_lo - count_hi;
    assign gain_ok = count_lo >= count_hi && gain >= 12'(GAIN_MIN) && gain <= 12'(GAIN_MAX);

    assign done = state == TRIMMED;
    assign fail = state == FAILED;

    // ------------------------------------------------------------------------
    // Gain count and trim
    // ------------------------------------------------------------------------
    // The trim is round(TRIM_K / gain) limited to 1..31, found as the largest
    // code c with (2c - 1) * gain <= 2 * TRIM_K. The product steps by
    // 2 * gain a cycle, so the search takes at most 31 cycles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            count_lo    <= '0;
            count_hi    <= '0;
            product     <= '0;
            code        <= '0;
            trim        <= 5'(TRIM_RESET);
            force_lo    <= 1'b0;
            force_hi    <= 1'b0;
            count_start <= 1'b0;
        end else begin
            count_start <= 1'b0;

            if (!enable) begin
                state    <= IDLE;
                force_lo <= 1'b0;
                force_hi <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        force_lo <= 1'b1;
                        force_hi <= 1'b0;
                        product  <= '0;
                        timer    <= 7'(SETTLE - 1);
                        state    <= LO_SETTLE;
                    end

                    LO_SETTLE: begin
                        if (timer == '0) begin
                            count_start <= 1'b1;
                            state       <= LO_COUNT;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    LO_COUNT: begin
                        if (count_done) begin
                            count_lo <= count;
                            force_lo <= 1'b0;
                            force_hi <= 1'b1;
                            timer    <= 7'(SETTLE - 1);
                            state    <= HI_SETTLE;
                        end
                    end

                    HI_SETTLE: begin
                        if (timer == '0) begin
                            count_start <= 1'b1;
                            state       <= HI_COUNT;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    HI_COUNT: begin
                        if (count_done) begin
                            count_hi <= count;
                            state    <= DIVIDE;
                        end
                    end

                    DIVIDE: begin
                        if (product == '0) begin
                            if (!gain_ok) begin
                                state <= FAILED;
                            end else begin
                                code    <= 5'd1;
                                product <= 17'(gain) * 17'd3;
                            end
                        end else if (code != 5'd31 && product <= LIMIT) begin
                            code    <= code + 1'b1;
                            product <= product + {4'b0000, gain, 1'b0};
                        end else begin
                            trim    <= code;
                            product <= '0;
                            state   <= TRIMMED;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
