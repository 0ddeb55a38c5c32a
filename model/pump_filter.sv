// ============================================================================
// pump_filter.sv  Charge pump, force switches and loop filter
// ============================================================================
`timescale 1ps/1fs

module pump_filter
  import model_params::*;
(
  input  logic       ref_clk,
  input  logic       up,
  input  logic       dn,
  input  logic       hold,
  input  logic       force_lo,
  input  logic       force_mid,
  input  logic       force_hi,
  input  logic [4:0] trim,
  output real        vctrl,
  output logic       vctrl_tick
);

  // The ring's gain is negative, so the PFD's dn drives the sourcing current
  // and up the sinking one, as in the top deck. vctrl sits on C2 and the
  // zero node on C1 behind R. Between wake-ups the current and the force
  // source are constant, and both voltages follow the exact solution.

  localparam real STEP_PS = 250.0;
  localparam real IDLE_PS = 4000.0;

  longint wakes = 0;
  longint timer = 0;
  longint fired = 0;
  real v;
  real c;
  real current;
  real conductance;
  real source_v;
  real last_ps;
  real wait_ps;
  real settle_v;

  // --------------------------------------------------------------------------
  // Pump currents
  // --------------------------------------------------------------------------
  // Outside the compliance range a side's current falls linearly to zero at
  // its rail.
  function automatic real source_share(real x);
    if (x <= compliance_hi) return 1.0;
    if (x >= vdd) return 0.0;
    return (vdd - x) / (vdd - compliance_hi);
  endfunction

  function automatic real sink_share(real x);
    if (x >= compliance_lo) return 1.0;
    if (x <= 0.0) return 0.0;
    return x / compliance_lo;
  endfunction

  function automatic real distance(real a, real b);
    return (a > b) ? a - b : b - a;
  endfunction

  task automatic inputs();
    current = 0.0;
    if (hold)
      current = leak_sign * leak_a;
    else begin
      if (dn) current = current + icp_up_a[trim] * source_share(v);
      if (up) current = current - icp_dn_a[trim] * sink_share(v);
    end
    conductance = 0.0;
    source_v    = 0.0;
    if (force_lo)  begin conductance = 1.0 / force_r_ohm; source_v = force_v[0]; end
    if (force_mid) begin conductance = 1.0 / force_r_ohm; source_v = force_v[1]; end
    if (force_hi)  begin conductance = 1.0 / force_r_ohm; source_v = force_v[2]; end
  endtask

  // --------------------------------------------------------------------------
  // Exact step of the filter
  // --------------------------------------------------------------------------
  task automatic advance(real dt);
    real q;
    real d;
    real tau;
    real d_end;
    real a11;
    real a12;
    real a21;
    real a22;
    real trace;
    real det;
    real root;
    real l1;
    real l2;
    real e1;
    real e2;
    real x1;
    real x2;
    real v_end;

    if (dt <= 0.0) return;
    if (conductance == 0.0) begin
      // total charge grows with the current, the C2-C1 difference settles
      q     = c2_f * v + c1_f * c + current * dt;
      tau   = r_ohm * c1_f * c2_f / (c1_f + c2_f);
      d_end = current * tau / c2_f;
      d     = d_end + (v - c - d_end) * $exp(-dt / tau);
      v     = (q + c1_f * d) / (c1_f + c2_f);
      c     = (q - c2_f * d) / (c1_f + c2_f);
    end else begin
      a11   = -(conductance + 1.0 / r_ohm) / c2_f;
      a12   = 1.0 / (r_ohm * c2_f);
      a21   = 1.0 / (r_ohm * c1_f);
      a22   = -1.0 / (r_ohm * c1_f);
      trace = a11 + a22;
      det   = a11 * a22 - a12 * a21;
      root  = $sqrt(trace * trace / 4.0 - det);
      l1    = trace / 2.0 + root;
      l2    = trace / 2.0 - root;
      e1    = $exp(l1 * dt);
      e2    = $exp(l2 * dt);
      v_end = source_v + current / conductance;
      x1    = v - v_end;
      x2    = c - v_end;
      v = v_end + (e1 * ((a11 - l2) * x1 + a12 * x2) - e2 * ((a11 - l1) * x1 + a12 * x2)) / (l1 - l2);
      c = v_end + (e1 * (a21 * x1 + (a22 - l2) * x2) - e2 * (a21 * x1 + (a22 - l1) * x2)) / (l1 - l2);
    end
  endtask

  // --------------------------------------------------------------------------
  // Event loop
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
    vctrl_tick = 1'b0;
    #0.5;
    v       = force_v[1];
    c       = v;
    vctrl   = v;
    last_ps = $realtime;
    forever begin
      inputs();
      // step while the state moves, wait for an input or a reference edge
      // once it rests
      wait_ps = IDLE_PS;
      if (conductance > 0.0) begin
        settle_v = source_v + current / conductance;
        if (distance(v, settle_v) > 1.0e-5 || distance(c, settle_v) > 1.0e-5)
          wait_ps = STEP_PS;
      end else if (distance(current, 0.0) > 1.0e-7 || distance(v, c) > 1.0e-5)
        wait_ps = STEP_PS;
      arm(wait_ps);
      @(fired or up or dn or hold or force_lo or force_mid or force_hi or trim or posedge ref_clk);
      wakes++;
      advance(($realtime - last_ps) * 1.0e-12);
      last_ps    = $realtime;
      vctrl      = v;
      vctrl_tick = ~vctrl_tick;
    end
  end

endmodule
