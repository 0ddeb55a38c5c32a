// ============================================================================
// ring_divider.sv  Ring as a phase integrator with divider edges
// ============================================================================
`timescale 1ps/1fs

module ring_divider
  import model_params::*;
(
  input  real        vctrl,
  input  logic       vctrl_tick,
  input  logic [4:0] band,
  input  logic [3:0] load,
  input  logic       ring_reset,
  input  logic       bias_en,
  input  logic       forced,
  output logic       div,
  output logic       div_mid,
  output real        f_ring_hz,
  output logic       unwanted,
  output int         starts
);

  // Phase counts divider cycles: div rises at whole cycles and div_mid at
  // half cycles. Between wake-ups the rate is constant, and the next edge is
  // scheduled at the time the phase reaches it.

  longint wakes = 0;
  real phase;
  real target;
  real rate;
  real last_ps;
  real wait_ps;
  bit  timer_fired;
  bit  running;

  // --------------------------------------------------------------------------
  // Ring and divider rates
  // --------------------------------------------------------------------------
  function automatic real ring_hz();
    real f;
    if (!bias_en || ring_reset) return 0.0;
    f = wanted_hz(int'(band), vctrl) * ring_scale;
    if (unwanted) f = f * unwanted_ratio_at(int'(band));
    // the pinned ring cannot pass pin_hz once the loop runs on its own
    if (pin_hz > 0.0 && !forced && f > pin_hz) f = pin_hz;
    return f;
  endfunction

  // An overdriven prescaler swallows every other edge, so the count halves.
  function automatic real divider_hz(real f);
    real n;
    n = 2.0 * real'(load);
    if (n < 2.0) return 0.0;
    if (f > divider_max_hz) return f / (2.0 * n);
    return f / n;
  endfunction

  // --------------------------------------------------------------------------
  // Integrator
  // --------------------------------------------------------------------------
  initial begin
    div       = 1'b0;
    div_mid   = 1'b0;
    unwanted  = 1'b0;
    starts    = 0;
    running   = 1'b0;
    phase     = 0.0;
    target    = 0.5;
    last_ps   = 0.0;
    f_ring_hz = 0.0;
    rate      = 0.0;
    #1;
    forever begin
      f_ring_hz = ring_hz();
      rate      = divider_hz(f_ring_hz);
      wait_ps   = 1.0e6;
      if (rate > 0.0)
        wait_ps = (target - phase) / rate * 1.0e12;
      if (wait_ps < 0.0) wait_ps = 0.0;
      timer_fired = 1'b0;
      fork
        begin #(wait_ps); timer_fired = 1'b1; end
        @(vctrl_tick or band or load or ring_reset or bias_en or forced);
      join_any
      disable fork;

      wakes++;
      phase = phase + rate * ($realtime - last_ps) * 1.0e-12;
      last_ps = $realtime;
      if (timer_fired) phase = target;

      // start and reset
      if (ring_reset || !bias_en) begin
        phase   = 0.0;
        target  = 0.5;
        div     = 1'b0;
        div_mid = 1'b0;
        running = 1'b0;
      end else if (!running) begin
        running  = 1'b1;
        starts++;
        unwanted = (starts <= wrong_starts);
        // the counter starts from its load, so the first div edge is a whole count
        phase    = 0.0;
        target   = 0.5;
      end

      // edges
      if (running && phase >= target - 1.0e-9) begin
        if (target >= 1.0) begin
          div     = 1'b1;
          div_mid = 1'b0;
          phase   = phase - 1.0;
          target  = 0.5;
        end else begin
          div     = 1'b0;
          div_mid = 1'b1;
          target  = 1.0;
        end
      end
    end
  end

endmodule
