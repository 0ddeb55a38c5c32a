// ============================================================================
// registers.sv  Control and status registers
// ============================================================================
`timescale 1ps / 1fs

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,
    input  logic        lock,
    input  logic        lor,
    input  logic        fault,
    input  logic [2:0]  fault_cause,
    input  logic [3:0]  state,
    input  logic [4:0]  band,
    input  logic [4:0]  trim,
    input  logic [11:0] count_lo,
    input  logic [11:0] count_hi,
    output logic [3:0]  ratio_load,
    output logic        ratio_write,
    output logic        restart,
    output logic        manual_mode,
    output logic [4:0]  manual_band,
    output logic [4:0]  manual_trim
);

    localparam logic [3:0] CONTROL     = 4'h0;
    localparam logic [3:0] RATIO       = 4'h1;
    localparam logic [3:0] MANUAL_BAND = 4'h2;
    localparam logic [3:0] MANUAL_TRIM = 4'h3;
    localparam logic [3:0] STATUS      = 4'h4;
    localparam logic [3:0] BAND        = 4'h5;
    localparam logic [3:0] TRIM        = 4'h6;
    localparam logic [3:0] COUNT_LO_L  = 4'h7;
    localparam logic [3:0] COUNT_LO_H  = 4'h8;
    localparam logic [3:0] COUNT_HI_L  = 4'h9;
    localparam logic [3:0] COUNT_HI_H  = 4'hA;
    localparam logic [3:0] FAULT_CAUSE = 4'hB;

    logic [4:0] ratio;
    logic       error;
    logic       ratio_valid;
    logic [7:0] count_lo_low;
    logic [7:0] count_lo_high;
    logic [7:0] count_hi_low;
    logic [7:0] count_hi_high;

    assign ratio_load  = ratio[4:1];
    assign ratio_valid = wdata == 8'd12 || wdata == 8'd14 || wdata == 8'd16 || wdata == 8'd18;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio       <= 5'd16;
            ratio_write <= 1'b0;
            restart     <= 1'b0;
            manual_mode <= 1'b0;
            manual_band <= 5'd0;
            manual_trim <= 5'd16;
            error       <= 1'b0;
        end else begin
            ratio_write <= 1'b0;
            restart     <= 1'b0;

            if (we) begin
                case (addr)
                    CONTROL: begin
                        restart  <= wdata[0];
                        manual_mode <= wdata[1];
                    end

                    RATIO: begin
                        if (ratio_valid) begin
                            ratio       <= wdata[4:0];
                            ratio_write <= 1'b1;
                        end else begin
                            error <= 1'b1;
                        end
                    end

                    MANUAL_BAND: manual_band <= wdata[4:0];
                    MANUAL_TRIM: manual_trim <= wdata[4:0];

                    STATUS: begin
                        if (wdata[3])
                            error <= 1'b0;
                    end

                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------
    // Bytes split outside the process, which Icarus cannot follow by bit
    assign count_lo_low  = count_lo[7:0];
    assign count_lo_high = {4'd0, count_lo[11:8]};
    assign count_hi_low  = count_hi[7:0];
    assign count_hi_high = {4'd0, count_hi[11:8]};

    always_comb begin
        case (addr)
            CONTROL:     rdata = {6'd0, manual_mode, 1'b0};
            RATIO:       rdata = {3'd0, ratio};
            MANUAL_BAND: rdata = {3'd0, manual_band};
            MANUAL_TRIM: rdata = {3'd0, manual_trim};
            STATUS:      rdata = {state, error, fault, lor, lock};
            BAND:        rdata = {3'd0, band};
            TRIM:        rdata = {3'd0, trim};
            COUNT_LO_L:  rdata = count_lo_low;
            COUNT_LO_H:  rdata = count_lo_high;
            COUNT_HI_L:  rdata = count_hi_low;
            COUNT_HI_H:  rdata = count_hi_high;
            FAULT_CAUSE: rdata = {5'd0, fault_cause};
            default:     rdata = 8'd0;
        endcase
    end

endmodule
