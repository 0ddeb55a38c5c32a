// ============================================================================
// pll_ctrl_cosim.sv  Logic top for d_cosim in the loop deck
// ============================================================================
`timescale 1ps / 1fs

// One input vector and one output vector, because vlnggen orders the ports of
// a top by its own rule. The first node of each d_cosim list is the vector's
// top bit.
module pll_ctrl_cosim #(
    parameter int BAND          = 16,
    parameter int TRIM          = 16,
    parameter int BIAS_CYCLES   = 3,
    parameter int SETTLE_CYCLES = 4,
    parameter int LOCK_CYCLES   = 24
) (
    input  logic [4:0]  inputs,
    output logic [24:0] outputs
);

    localparam logic [3:0] CONTROL     = 4'h0;
    localparam logic [3:0] MANUAL_BAND = 4'h2;
    localparam logic [3:0] MANUAL_TRIM = 4'h3;

    logic        ref_clk;
    logic        div_mid;
    logic        up;
    logic        dn;
    logic        rst_n;
    logic        ref_rst_n;
    logic [1:0]  step;
    logic [3:0]  addr;
    logic [7:0]  wdata;
    logic        we;
    logic [7:0]  rdata;
    logic [4:0]  band;
    logic [4:0]  trim;
    logic [3:0]  load;
    logic        ring_reset;
    logic        bias_en;
    logic        hold;
    logic        force_lo;
    logic        force_mid;
    logic        force_hi;
    logic        pfd_rst;
    logic        gate_en;
    logic        lock;
    logic        lor;
    logic        fault;

    assign {ref_clk, div_mid, up, dn, rst_n} = inputs;

    // ------------------------------------------------------------------------
    // Manual band and trim
    // ------------------------------------------------------------------------
    // The three writes land on the first three reference edges after reset,
    // while the sequencer is still in BIAS, so START already sees manual mode.
    reset_sync u_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            step <= 2'd0;
        else if (step != 2'd3)
            step <= step + 2'd1;
    end

    always_comb begin
        we    = step != 2'd3;
        addr  = CONTROL;
        wdata = 8'd0;
        case (step)
            2'd0: begin
                addr  = MANUAL_BAND;
                wdata = 8'(BAND);
            end
            2'd1: begin
                addr  = MANUAL_TRIM;
                wdata = 8'(TRIM);
            end
            2'd2: wdata = 8'b0000_0010;
            default: ;
        endcase
    end

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    pll_ctrl #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .LOCK_CYCLES   (LOCK_CYCLES)
    ) u_ctrl (
        .ref_clk    (ref_clk),
        .div_mid    (div_mid),
        .rst_n      (rst_n),
        .up         (up),
        .dn         (dn),
        .addr       (addr),
        .wdata      (wdata),
        .we         (we),
        .rdata      (rdata),
        .band       (band),
        .trim       (trim),
        .load       (load),
        .ring_reset (ring_reset),
        .bias_en    (bias_en),
        .hold       (hold),
        .force_lo   (force_lo),
        .force_mid  (force_mid),
        .force_hi   (force_hi),
        .pfd_rst    (pfd_rst),
        .gate_en    (gate_en),
        .lock       (lock),
        .lor        (lor),
        .fault      (fault)
    );

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // The drives leave inverted, since one bench inverter stands between each
    // bridge and its analog input.
    assign outputs = {~{band, trim, load, ring_reset, bias_en, hold, force_lo, force_mid, force_hi, pfd_rst, gate_en},
                      lock, lor, fault};

    wire unused = &{1'b0, rdata};

endmodule
