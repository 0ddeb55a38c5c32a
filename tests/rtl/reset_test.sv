// ============================================================================
// reset_test.sv  Unknown outputs of the logic after reset
// ============================================================================
`timescale 1ps / 1fs

module reset_test;

    localparam int SAMPLES = 2000;

    logic       ref_clk = 1'b0;
    logic       div_mid = 1'b0;
    logic       rst_n = 1'b0;
    logic       up = 1'b0;
    logic       dn = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;
    logic       we = 1'b0;

    logic [7:0] rdata;
    logic [4:0] band;
    logic [4:0] trim;
    logic [3:0] load;
    logic       ring_reset;
    logic       bias_en;
    logic       hold;
    logic       force_lo;
    logic       force_mid;
    logic       force_hi;
    logic       pfd_rst;
    logic       gate_en;
    logic       lock;
    logic       lor;
    logic       fault;

    pll_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Clocks and PFD pulses
    // ------------------------------------------------------------------------
    // div_mid runs near but not at the reference rate, so its edges walk
    // through the reference period. Every eighth up pulse is wider than the
    // lock detector's limit.
    always #2000 ref_clk = !ref_clk;
    always #1930 div_mid = !div_mid;

    int pulses = 0;

    always @(posedge ref_clk) begin
        pulses = pulses + 1;
        up = 1'b1;
        #((pulses % 8 == 0) ? 400 : 40);
        up = 1'b0;
    end

    always @(posedge div_mid) begin
        dn = 1'b1;
        #40;
        dn = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Output bits
    // ------------------------------------------------------------------------
    logic [33:0] outputs;
    logic [33:0] unknown;

    assign outputs = {rdata, band, trim, load, ring_reset, bias_en, hold, force_lo,
                      force_mid, force_hi, pfd_rst, gate_en, lock, lor, fault};

    initial begin
        unknown = '0;

        repeat (50) @(posedge ref_clk);
        #700;
        rst_n = 1'b1;

        // Every register address is read in turn while the outputs are
        // sampled on both reference edges.
        for (int i = 0; i < SAMPLES; i++) begin
            @(ref_clk);
            #100;
            addr = 4'(i);
            #100;
            for (int b = 0; b < 34; b++)
                if (outputs[b] === 1'bx || outputs[b] === 1'bz)
                    unknown[b] = 1'b1;
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
