// ============================================================================
// pll_ctrl.sv  Fixed-band controller for tests of the model
// ============================================================================
`timescale 1ps/1fs

module pll_ctrl #(
  parameter int DELAY_PS = 200
) (
  input  logic       ref_clk,
  input  logic       div_mid,
  input  logic       rst_n,
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [4:0] band,
  output logic [4:0] trim,
  output logic [3:0] load,
  output logic       ring_reset,
  output logic       bias_en,
  output logic       hold,
  output logic       force_lo,
  output logic       force_mid,
  output logic       force_hi,
  output logic       pfd_rst,
  output logic       gate_en,
  output logic       lock,
  output logic       lor,
  output logic       fault
);

  // Band 23 and trim 16 from reset, vctrl forced to the middle level for a
  // while, then the loop runs. Lock follows 64 reference cycles in which
  // neither up nor dn is high at the falling reference edge.

  localparam int START   = 16;
  localparam int RELEASE = 80;

  logic [7:0] cycle;
  logic [6:0] clean;
  logic       busy;

  assign rdata     = 8'd0;
  assign band      = 5'd23;
  assign trim      = 5'd16;
  assign load      = 4'd8;
  assign force_lo  = 1'b0;
  assign force_hi  = 1'b0;
  assign hold      = 1'b0;
  assign lor       = 1'b0;
  assign fault     = 1'b0;
  assign busy      = up || dn;

  // sequence
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= 8'd0;
      bias_en    <= 1'b0;
      ring_reset <= 1'b1;
      force_mid  <= 1'b1;
      pfd_rst    <= 1'b1;
      gate_en    <= 1'b0;
    end else begin
      bias_en <= 1'b1;
      if (cycle != 8'hff) cycle <= cycle + 8'd1;
      if (cycle == 8'(START)) ring_reset <= 1'b0;
      if (cycle == 8'(RELEASE)) begin
        force_mid <= 1'b0;
        pfd_rst   <= 1'b0;
      end
      gate_en <= lock;
    end
  end

  // lock
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      clean <= 7'd0;
      lock  <= 1'b0;
    end else if (pfd_rst || busy) begin
      clean <= 7'd0;
      lock  <= 1'b0;
    end else if (clean == 7'd63) begin
      lock <= 1'b1;
    end else begin
      clean <= clean + 7'd1;
    end
  end

endmodule
