// ============================================================================
// pfd.sv  Tri-state phase-frequency detector with reset pulse
// ============================================================================
`timescale 1ps/1fs

module pfd
  import model_params::*;
(
  input  logic ref_clk,
  input  logic div,
  input  logic pfd_rst,
  output logic up,
  output logic dn
);

  // up rises on ref_clk, dn on div. Once both are high they clear together
  // one reset pulse later, so the leading output is as wide as the phase
  // error plus the reset pulse. An edge that meets a high output or a reset
  // in progress is lost, as in the flip-flop PFD.
  //
  // Every output change lands one clock-to-output delay after its cause.
  // With up changing in the same time slot as the ref_clk edge, the Verilator
  // build missed the rising edges of up in the logic's pulse-width delay line,
  // and a slipping loop was declared locked.

  localparam real CLK_TO_Q_PS = 10.0;
  localparam real NEVER       = -1.0;
  localparam real SLACK_PS    = 1.0e-3;

  longint wakes = 0;
  longint timer = 0;
  longint fired = 0;

  logic ref_last;
  logic div_last;
  real  up_at;
  real  dn_at;
  real  clear_at;
  real  next_at;

  function automatic real earliest(real a, real b);
    if (a < 0.0) return b;
    if (b < 0.0) return a;
    return (a < b) ? a : b;
  endfunction

  function automatic bit due(real at);
    return at >= 0.0 && $realtime >= at - SLACK_PS;
  endfunction

  // The main loop wakes on its inputs or on a timer. A timer is a forked
  // delay that counts fired only if no later timer replaced it, so a stale one
  // wakes nothing. A fork of a delay and an event wait, ended by disable fork,
  // piled up its waiting branches in Verilator, and delayed assignments there
  // drop or keep earlier pending ones by rules of their own.
  task automatic arm(real delay);
    longint number;
    timer++;
    number = timer;
    fork
      begin
        #(delay);
        if (timer == number) fired++;
      end
    join_none
  endtask

  initial begin
    up       = 1'b0;
    dn       = 1'b0;
    ref_last = 1'b0;
    div_last = 1'b0;
    up_at    = NEVER;
    dn_at    = NEVER;
    clear_at = NEVER;
    forever begin
      next_at = earliest(earliest(up_at, dn_at), clear_at);
      if (next_at < 0.0)
        @(ref_clk or div or pfd_rst);
      else begin
        arm(next_at > $realtime ? next_at - $realtime : 0.0);
        @(fired or ref_clk or div or pfd_rst);
      end
      wakes++;

      // edges in
      if (pfd_rst) begin
        up_at = NEVER;
        dn_at = NEVER;
        if ((up || dn) && clear_at < 0.0) clear_at = $realtime + CLK_TO_Q_PS;
      end else if (clear_at < 0.0) begin
        if (ref_clk && !ref_last && !up && up_at < 0.0) up_at = $realtime + CLK_TO_Q_PS;
        if (div && !div_last && !dn && dn_at < 0.0) dn_at = $realtime + CLK_TO_Q_PS;
      end
      ref_last = ref_clk;
      div_last = div;

      // outputs
      if (due(up_at)) begin
        up    = 1'b1;
        up_at = NEVER;
      end
      if (due(dn_at)) begin
        dn    = 1'b1;
        dn_at = NEVER;
      end
      if (up && dn && clear_at < 0.0)
        clear_at = $realtime + pfd_reset_s * 1.0e12;
      if (due(clear_at)) begin
        up       = 1'b0;
        dn       = 1'b0;
        clear_at = NEVER;
      end
    end
  end

endmodule
