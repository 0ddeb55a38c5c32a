// ============================================================================
// ref_source.sv  Reference clock with stop, return and dropped edge
// ============================================================================
`timescale 1ps/1fs

module ref_source (
  input  real  period_ps,
  input  real  stop_at_ps,
  input  real  loss_ps,
  input  real  offset_ps,
  input  real  drop_at_ps,
  input  real  step_at_ps,
  input  real  step_ps,
  output logic ref_clk,
  output real  first_missing_ps,
  output real  first_return_ps,
  output real  dropped_ps
);

  // Edges lie on a grid of half periods from time zero. At stop_at_ps the
  // clock falls, cutting a high phase short, and stays low. It returns on the
  // first rising grid edge at least loss_ps later, moved by offset_ps from
  // then on. Every edge from step_at_ps on is moved by step_ps, a phase step.

  longint k;
  longint wakes = 0;
  real    half;
  real    grid;
  real    when;
  real    resume;
  bit     rising;
  bit     skip;
  bit     drop_pending;
  bit     dropping;
  bit     stopped;

  initial begin
    ref_clk          = 1'b0;
    first_missing_ps = -1.0;
    first_return_ps  = -1.0;
    dropped_ps       = -1.0;
    drop_pending     = 1'b1;
    dropping         = 1'b0;
    stopped          = 1'b0;
    k                = 1;
    forever begin
      half   = period_ps / 2.0;
      grid   = real'(k) * half;
      rising = (k % 2 == 0);
      resume = -1.0;
      if (stop_at_ps >= 0.0)
        resume = $ceil((stop_at_ps + loss_ps) / period_ps) * period_ps;
      when = grid;
      if (resume >= 0.0 && grid >= resume - half)
        when = grid + offset_ps;
      if (step_at_ps >= 0.0 && grid >= step_at_ps)
        when = when + step_ps;
      if (stop_at_ps >= 0.0 && !stopped && stop_at_ps <= when) begin
        if (stop_at_ps > $realtime)
          #(stop_at_ps - $realtime);
        ref_clk = 1'b0;
        stopped = 1'b1;
      end
      if (when > $realtime)
        #(when - $realtime);

      wakes++;
      // stop and return
      skip = 1'b0;
      if (stop_at_ps >= 0.0 && grid >= stop_at_ps && grid < resume - half) begin
        skip = 1'b1;
        if (rising && first_missing_ps < 0.0)
          first_missing_ps = grid;
      end
      if (stop_at_ps >= 0.0 && rising && grid == resume && first_return_ps < 0.0)
        first_return_ps = when;

      // one dropped edge
      if (dropping && !rising) begin
        skip     = 1'b1;
        dropping = 1'b0;
      end
      if (drop_at_ps >= 0.0 && drop_pending && rising && grid >= drop_at_ps) begin
        skip         = 1'b1;
        dropping     = 1'b1;
        drop_pending = 1'b0;
        dropped_ps   = grid;
      end

      if (!skip)
        ref_clk = rising;
      k++;
    end
  end

endmodule
