// ============================================================================
// freq_counter.sv  Divider count over a reference window
// ============================================================================
`timescale 1ps / 1fs

module freq_counter #(
    parameter int WIDTH        = 12,
    parameter int SHORT_WINDOW = 128,
    parameter int LONG_WINDOW  = 1024,
    parameter int TIMEOUT      = 64
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             div_mid,
    input  logic             div_rst_n,
    input  logic             enable,
    input  logic             start,
    input  logic             long_window,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] ARM    = 2'd1;
    localparam logic [1:0] WINDOW = 2'd2;
    localparam logic [1:0] DRAIN  = 2'd3;

    logic [1:0]       state;
    logic [10:0]      timer;
    logic [10:0]      window_last;
    logic             run;
    logic             seen;
    logic             busy_sync;

    logic [1:0]       run_sync;
    logic             busy;
    logic [WIDTH-1:0] div_count;

    // ------------------------------------------------------------------------
    // Divider side
    // ------------------------------------------------------------------------
    // Counts the div_mid edges that see the synchronised run flag high. The
    // flag has the same latency at both ends of the window, so the count is
    // the window length in divider periods to within one.
    always_ff @(posedge div_mid or negedge div_rst_n) begin
        if (!div_rst_n) begin
            run_sync  <= 2'b00;
            busy      <= 1'b0;
            div_count <= '0;
        end else begin
            run_sync <= {run_sync[0], run};
            busy     <= run_sync[1];

            if (run_sync[1] && !busy)
                div_count <= {{(WIDTH-1){1'b0}}, 1'b1};
            else if (run_sync[1] && div_count != {WIDTH{1'b1}})
                div_count <= div_count + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Reference side
    // ------------------------------------------------------------------------
    sync_bit u_busy_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (busy),
        .q     (busy_sync)
    );

    assign window_last = long_window ? 11'(LONG_WINDOW - 1) : 11'(SHORT_WINDOW - 1);

    // div_count crosses as a bus without synchronisers. It is read only once
    // the synchronised busy flag has fallen, and it cannot change again until
    // a new window starts. A ring that never answers, or stops inside the
    // window, gives a count of zero after TIMEOUT reference cycles. Dropping
    // enable abandons a window, and the next one waits for the old busy flag
    // to clear.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state <= IDLE;
            timer <= '0;
            run   <= 1'b0;
            seen  <= 1'b0;
            done  <= 1'b0;
            count <= '0;
        end else if (!enable) begin
            state <= IDLE;
            run   <= 1'b0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: begin
                    timer <= '0;
                    if (start)
                        state <= ARM;
                end

                ARM: begin
                    if (!busy_sync) begin
                        run   <= 1'b1;
                        seen  <= 1'b0;
                        timer <= '0;
                        state <= WINDOW;
                    end else if (timer == 11'(TIMEOUT - 1)) begin
                        count <= '0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                WINDOW: begin
                    if (busy_sync)
                        seen <= 1'b1;

                    if (timer == window_last) begin
                        run   <= 1'b0;
                        timer <= '0;
                        state <= DRAIN;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                DRAIN: begin
                    if (!busy_sync) begin
                        count <= seen ? div_count : '0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (timer == 11'(TIMEOUT - 1)) begin
                        count <= '0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        seen  <= 1'b1;
                        timer <= timer + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
