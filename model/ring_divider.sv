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

  // Delays land on the femtosecond grid, so an edge is due within a
  // millionth of a cycle of its phase.
  localparam real PHASE_SLACK = 1.0e-6;

  longint wakes = 0;
  longint timer = 0;
  longint fired = 0;
  real first_share = -1.0;
  real phase;
  real target;
  real rate;
  real last_ps;
  real wait_ps;
  bit  running;

  // --------------------------------------------------------------------------
  // Bias filter
  // --------------------------------------------------------------------------
  // vbn settles from zero after bias_en rises, with the effective time
  // constant bias_tau_s. The ring's frequency moves by bias_gain times the
  // relative error of vbn, and a ring whose tails carry no current yet stops.
  real bias_on_ps = -1.0;

  always @(posedge bias_en) bias_on_ps = $realtime;

  function automatic real bias_share();
    real share;
    if (bias_tau_s <= 0.0) return 1.0;
    share = 1.0 - bias_gain * $exp(-($realtime - bias_on_ps) * 1.0e-12 / bias_tau_s);
    return (share > 0.0) ? share : 0.0;
  endfunction

  // --------------------------------------------------------------------------
  // Ring and divider rates
  // --------------------------------------------------------------------------
  function automatic real ring_hz();
    real f;
    if (!bias_en || ring_reset) return 0.0;
    f = wanted_hz(int'(band), vctrl) * ring_scale * bias_share();
    if (unwanted) f = f * unwanted_ratio_at(int'(band));
    // the pinned ring cannot pass pin_hz once the loop runs on its own, and
    // the fixed ring ignores vctrl then
    if (pin_hz > 0.0 && !forced && f > pin_hz) f = pin_hz;
    if (fixed_hz > 0.0 && !forced) f = fixed_hz;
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
      wait_ps   = 1.0e5;
      if (rate > 0.0)
        wait_ps = (target - phase) / rate * 1.0e12;
      if (wait_ps < 0.0) wait_ps = 0.0;
      arm(wait_ps);
      @(fired or vctrl_tick or band or load or ring_reset or bias_en or forced);

      wakes++;
      phase = phase + rate * ($realtime - last_ps) * 1.0e-12;
      last_ps = $realtime;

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
        if (starts == 1) first_share = bias_share();
        unwanted = (starts <= wrong_starts);
        // The transistor counter raises div on its first prescaler cycle after
        // reset, one prescaler cycle or 1/load of a divider period.
        phase    = 1.0 - 1.0 / real'(load);
        target   = 1.0;
      end

      // edges
      if (running && phase >= target - PHASE_SLACK) begin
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
