// ============================================================================
// pll_model.sv  Real-number PLL around the logic, with its checks
// ============================================================================
`timescale 1ps/1fs

module pll_model #(
  parameter int CHAIN_PS = 200
);
  import model_params::*;

  // --------------------------------------------------------------------------
  // Logic ports
  // --------------------------------------------------------------------------
  logic       ref_clk;
  logic       div;
  logic       div_mid;
  logic       rst_n;
  logic       up;
  logic       dn;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       we;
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

  // --------------------------------------------------------------------------
  // Model nets
  // --------------------------------------------------------------------------
  real  vctrl;
  logic vctrl_tick;
  real  f_ring_hz;
  logic unwanted;
  int   starts;
  logic forced;

  real  period_ps;
  real  stop_at_ps;
  real  loss_ps;
  real  offset_ps;
  real  drop_at_ps;
  real  step_at_ps;
  real  step_ps;
  real  first_missing_ps;
  real  first_return_ps;
  real  dropped_ps;

  assign forced = force_lo | force_mid | force_hi;

  pll_ctrl #(
    .DELAY_PS (CHAIN_PS)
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

  ref_source u_ref (
    .period_ps        (period_ps),
    .stop_at_ps       (stop_at_ps),
    .loss_ps          (loss_ps),
    .offset_ps        (offset_ps),
    .drop_at_ps       (drop_at_ps),
    .step_at_ps       (step_at_ps),
    .step_ps          (step_ps),
    .ref_clk          (ref_clk),
    .first_missing_ps (first_missing_ps),
    .first_return_ps  (first_return_ps),
    .dropped_ps       (dropped_ps)
  );

  ring_divider u_ring (
    .vctrl      (vctrl),
    .vctrl_tick (vctrl_tick),
    .band       (band),
    .load       (load),
    .ring_reset (ring_reset),
    .bias_en    (bias_en),
    .forced     (forced),
    .div        (div),
    .div_mid    (div_mid),
    .f_ring_hz  (f_ring_hz),
    .unwanted   (unwanted),
    .starts     (starts)
  );

  pfd u_pfd (
    .ref_clk (ref_clk),
    .div     (div),
    .pfd_rst (pfd_rst),
    .up      (up),
    .dn      (dn)
  );

  pump_filter u_pump (
    .ref_clk    (ref_clk),
    .up         (up),
    .dn         (dn),
    .hold       (hold),
    .force_lo   (force_lo),
    .force_mid  (force_mid),
    .force_hi   (force_hi),
    .trim       (trim),
    .vctrl      (vctrl),
    .vctrl_tick (vctrl_tick)
  );

  // --------------------------------------------------------------------------
  // Run settings
  // --------------------------------------------------------------------------
  string  params_path;
  string  action;
  real    stop_us       = 60.0;
  real    settle_ns     = 1000.0;
  real    tail_ns       = 1000.0;
  real    fault_tail_ns = 2000.0;
  real    stop_phase    = 0.0;
  real    loss_ns       = 200.0;
  real    return_ps     = 0.0;
  real    gate_grace_ns = 4100.0;
  real    hit_ps        = 100.0;
  real    mode_at_us    = -1.0;
  int     mode_band     = -1;
  int     mode_step     = 0;
  int     mode_trim     = -1;
  int     ratio_addr    = 0;
  int     count_addr    = -1;
  int     cause_addr    = -1;
  int     ratio_data    = -1;
  int     ratio2_data   = -1;
  longint max_events    = 50000000;

  // --------------------------------------------------------------------------
  // Records
  // --------------------------------------------------------------------------
  real    release_ps        = -1.0;
  real    lock_ps           = -1.0;
  real    fault_ps          = -1.0;
  real    action_ps         = -1.0;
  real    relock_ps         = -1.0;
  real    lor_ps            = -1.0;
  real    hold_ps           = -1.0;
  real    gate_low_ps       = -1.0;
  real    probe_max_hz      = 0.0;
  real    ring_max_hz       = 0.0;
  real    loss_min_v        = 10.0;
  real    loss_max_v        = -10.0;
  real    run_min_v         = 10.0;
  real    run_max_v         = -10.0;
  int     band_lock         = -1;
  int     trim_lock         = -1;
  int     band_action       = -1;
  int     trim_action       = -1;
  int     band_lor_changes  = 0;
  int     trim_lor_changes  = 0;
  int     gate_in_lor       = 0;
  int     lock_rises        = 0;
  int     lock_falls        = 0;
  int     lor_rises         = 0;
  int     lor_rises_action  = 0;
  int     lock_rises_action = 0;
  int     lock_falls_action = 0;
  int     lor_before_lock   = 0;
  int     releases          = 0;
  int     calibrations      = 0;
  int     state_action      = -1;
  int     band_written      = -1;
  int     trim_written      = -1;
  real    band_move_ps      = -1.0;
  real    gate_fall_ps      = -1.0;
  real    last_unclean_ps   = -1.0;
  real    lock_cycles       = -1.0;
  real    clean_run_max     = 0.0;
  real    released_ps       = -1.0;
  int     model_lo          = -1;
  int     logic_lo          = -1;
  int     logic_hi          = -1;
  int     logic_cause       = -1;
  int     model_hi          = -1;
  longint div_count         = 0;
  longint ref_count         = 0;
  longint events            = 0;
  longint div_history [1024];
  real    lock_v [64];
  int     lock_samples      = 0;
  int     lock_at_return    = 0;
  real    return_v          = -1.0;
  bit     trace             = 1'b0;
  bit     finished          = 1'b0;

  // assertion counts
  int     fail_band_in_lock = 0;
  int     fail_gate         = 0;
  int     fail_hold_force   = 0;
  int     fail_compliance   = 0;
  int     fail_outputs      = 0;
  int     fail_release      = 0;
  int     fail_gate_order   = 0;
  int     fail_load         = 0;
  int     hold_force_reset  = 0;

  // --------------------------------------------------------------------------
  // End of run
  // --------------------------------------------------------------------------
  function automatic real seconds(real ps);
    if (ps < 0.0) return -1.0;
    return ps * 1.0e-12;
  endfunction

  task automatic finish_run(string reason);
    real mean_v;
    int  k;
    int  n;
    if (finished) return;
    finished = 1'b1;
    if (count_addr >= 0) begin
      addr = 4'(count_addr);
      #1 logic_lo = int'(rdata);
      addr = 4'(count_addr + 1);
      #1 logic_lo = logic_lo + 256 * int'(rdata);
      addr = 4'(count_addr + 2);
      #1 logic_hi = int'(rdata);
      addr = 4'(count_addr + 3);
      #1 logic_hi = logic_hi + 256 * int'(rdata);
    end
    if (cause_addr >= 0) begin
      addr = 4'(cause_addr);
      #1 logic_cause = int'(rdata);
    end
    mean_v = -1.0;
    n = (lock_samples < 64) ? lock_samples : 64;
    if (n > 0) begin
      mean_v = 0.0;
      for (k = 0; k < n; k++) mean_v = mean_v + lock_v[k];
      mean_v = mean_v / real'(n);
    end
    $display("figure lock %0d", lock);
    $display("figure lock_seen %0d", lock_ps >= 0.0);
    $display("figure fault %0d", fault);
    $display("figure fault_seen %0d", fault_ps >= 0.0);
    $display("figure fault_cause %0d", logic_cause);
    $display("figure lor %0d", lor);
    $display("figure lor_rises %0d", lor_rises);
    $display("figure lor_before_lock %0d", lor_before_lock);
    $display("figure lock_rises %0d", lock_rises);
    $display("figure lock_falls %0d", lock_falls);
    $display("figure lock_time_s %.6e", (lock_ps < 0.0) ? -1.0 : seconds(lock_ps - release_ps));
    $display("figure fault_time_s %.6e", (fault_ps < 0.0) ? -1.0 : seconds(fault_ps - release_ps));
    $display("figure band %0d", band);
    $display("figure trim %0d", trim);
    $display("figure load %0d", load);
    $display("figure gate_en %0d", gate_en);
    $display("figure band_lock %0d", band_lock);
    $display("figure trim_lock %0d", trim_lock);
    $display("figure count_lo %0d", logic_lo);
    $display("figure count_hi %0d", logic_hi);
    $display("figure model_count_lo %0d", model_lo);
    $display("figure model_count_hi %0d", model_hi);
    $display("figure vctrl_lock_v %.6f", mean_v);
    $display("figure vctrl_min_v %.6f", run_min_v);
    $display("figure vctrl_max_v %.6f", run_max_v);
    $display("figure probe_max_hz %.6e", probe_max_hz);
    $display("figure ring_max_hz %.6e", ring_max_hz);
    $display("figure ring_starts %0d", starts);
    $display("figure unwanted %0d", unwanted);
    $display("figure lock_at_return %0d", lock_at_return);
    $display("figure action_time_s %.6e", seconds(action_ps));
    $display("figure first_missing_s %.6e", seconds(first_missing_ps));
    $display("figure first_return_s %.6e", seconds(first_return_ps));
    $display("figure dropped_s %.6e", seconds(dropped_ps));
    $display("figure lor_time_s %.6e", seconds(lor_ps));
    $display("figure hold_time_s %.6e", seconds(hold_ps));
    $display("figure gate_low_time_s %.6e", seconds(gate_low_ps));
    $display("figure relock_time_s %.6e", seconds(relock_ps));
    $display("figure band_action %0d", band_action);
    $display("figure trim_action %0d", trim_action);
    $display("figure band_lor_changes %0d", band_lor_changes);
    $display("figure trim_lor_changes %0d", trim_lor_changes);
    $display("figure gate_in_lor %0d", gate_in_lor);
    $display("figure lor_rises_action %0d", lor_rises_action);
    $display("figure lock_rises_action %0d", lock_rises_action);
    $display("figure loss_min_v %.6f", loss_min_v);
    $display("figure loss_max_v %.6f", loss_max_v);
    $display("figure vctrl_return_v %.6f", return_v);
    $display("figure fail_band_in_lock %0d", fail_band_in_lock);
    $display("figure fail_gate %0d", fail_gate);
    $display("figure fail_hold_force %0d", fail_hold_force);
    $display("figure fail_compliance %0d", fail_compliance);
    $display("figure fail_outputs %0d", fail_outputs);
    $display("figure fail_release %0d", fail_release);
    $display("figure fail_gate_order %0d", fail_gate_order);
    $display("figure fail_load %0d", fail_load);
    $display("figure hold_force_reset %0d", hold_force_reset);
    $display("figure lock_falls_action %0d", lock_falls_action);
    $display("figure releases %0d", releases);
    $display("figure calibrations %0d", calibrations);
    $display("figure bias_error_start %.6e", (u_ring.first_share < 0.0) ? -1.0 : 1.0 - u_ring.first_share);
    $display("figure lock_cycles %.3f", lock_cycles);
    $display("figure clean_run_max %.3f", clean_run_max);
    $display("figure state_action %0d", state_action);
    $display("figure band_written %0d", band_written);
    $display("figure trim_written %0d", trim_written);
    $display("figure band_move_time_s %.6e", seconds(band_move_ps));
    $display("figure wakes_ref %0d", u_ref.wakes);
    $display("figure wakes_ring %0d", u_ring.wakes);
    $display("figure wakes_pfd %0d", u_pfd.wakes);
    $display("figure wakes_pump %0d", u_pump.wakes);
    $display("model end reason=%s time_s=%.6e events=%0d", reason, $realtime * 1.0e-12,
             u_ref.wakes + u_ring.wakes + u_pfd.wakes + u_pump.wakes);
    $finish;
  endtask

  // --------------------------------------------------------------------------
  // Register write
  // --------------------------------------------------------------------------
  task automatic write_reg(int address, int data);
    @(negedge ref_clk);
    addr  = address[3:0];
    wdata = data[7:0];
    we    = 1'b1;
    @(negedge ref_clk);
    we    = 1'b0;
  endtask

  // Manual band and trim, then the mode bit. A negative mode_band writes the
  // band in use moved by mode_step, and a negative mode_trim the trim in use.
  task automatic write_mode();
    addr = 4'h4;
    #1 state_action = int'(rdata[7:4]);
    band_written = (mode_band >= 0) ? mode_band : int'(band) + mode_step;
    trim_written = (mode_trim >= 0) ? mode_trim : int'(trim);
    action_ps    = $realtime;
    band_action  = int'(band);
    trim_action  = int'(trim);
    write_reg(2, band_written);
    write_reg(3, trim_written);
    write_reg(0, 2);
  endtask

  // --------------------------------------------------------------------------
  // Scenario
  // --------------------------------------------------------------------------
  initial begin
    rst_n      = 1'b0;
    addr       = 4'd0;
    wdata      = 8'd0;
    we         = 1'b0;
    period_ps  = 4000.0;
    stop_at_ps = -1.0;
    loss_ps    = 0.0;
    offset_ps  = 0.0;
    drop_at_ps = -1.0;
    step_at_ps = -1.0;
    step_ps    = 0.0;
    if (!$value$plusargs("params=%s", params_path)) params_path = "params.txt";
    if (!$value$plusargs("action=%s", action)) action = "none";
    void'($value$plusargs("stop_us=%g", stop_us));
    void'($value$plusargs("settle_ns=%g", settle_ns));
    void'($value$plusargs("tail_ns=%g", tail_ns));
    void'($value$plusargs("fault_tail_ns=%g", fault_tail_ns));
    void'($value$plusargs("stop_phase=%g", stop_phase));
    void'($value$plusargs("loss_ns=%g", loss_ns));
    void'($value$plusargs("return_ps=%g", return_ps));
    void'($value$plusargs("gate_grace_ns=%g", gate_grace_ns));
    void'($value$plusargs("hit_ps=%g", hit_ps));
    void'($value$plusargs("mode_at_us=%g", mode_at_us));
    void'($value$plusargs("mode_band=%d", mode_band));
    void'($value$plusargs("mode_step=%d", mode_step));
    void'($value$plusargs("mode_trim=%d", mode_trim));
    void'($value$plusargs("ratio_addr=%d", ratio_addr));
    void'($value$plusargs("count_addr=%d", count_addr));
    void'($value$plusargs("cause_addr=%d", cause_addr));
    void'($value$plusargs("ratio_data=%d", ratio_data));
    void'($value$plusargs("ratio2_data=%d", ratio2_data));
    void'($value$plusargs("max_events=%d", max_events));
    void'($value$plusargs("ring_scale=%g", ring_scale));
    void'($value$plusargs("wrong_starts=%d", wrong_starts));
    void'($value$plusargs("pin_hz=%g", pin_hz));
    void'($value$plusargs("fixed_hz=%g", fixed_hz));
    void'($value$plusargs("bias_tau_s=%g", bias_tau_s));
    void'($value$plusargs("bias_gain=%g", bias_gain));
    void'($value$plusargs("leak_sign=%g", leak_sign));
    trace = $test$plusargs("trace");
    if (load_file(params_path) == 0) begin
      $display("model error: parameters not loaded");
      $finish;
    end
    void'($value$plusargs("leak_a=%g", leak_a));
    period_ps = 1.0e12 / f_ref_hz;

    // reset and start
    #(100000.0);
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_ps = $realtime;
    // the logic releases its reset a few reference cycles later
    repeat (8) @(posedge ref_clk);
    if (ratio_data >= 0) write_reg(ratio_addr, ratio_data);

    // mode write at a set time, before any lock
    if (mode_at_us >= 0.0)
      fork
        begin
          #(mode_at_us * 1.0e6 - $realtime);
          write_mode();
        end
      join_none

    // a run that must end in fault goes on past any brief lock
    if (action == "fault") begin
      wait (fault);
      #(fault_tail_ns * 1000.0);
      finish_run("done");
    end

    wait (lock || fault);
    if (!lock) begin
      #(fault_tail_ns * 1000.0);
      finish_run("done");
    end

    #(settle_ns * 1000.0);
    if (action_ps < 0.0) begin
      band_action = int'(band);
      trim_action = int'(trim);
    end

    // loss of reference
    if (action == "stop") begin
      @(posedge ref_clk);
      action_ps  = $realtime;
      loss_ps    = loss_ns * 1000.0;
      offset_ps  = return_ps;
      stop_at_ps = $realtime + period_ps + stop_phase * period_ps;
      wait (first_return_ps >= 0.0);
      #(first_return_ps - $realtime);
      lock_at_return = lock;
      // relock counts until the output gate opens again
      wait (lock && gate_en);
      relock_ps = $realtime - first_return_ps;
    end

    // one missing edge
    if (action == "drop") begin
      @(posedge ref_clk);
      action_ps  = $realtime;
      drop_at_ps = $realtime + 1.5 * period_ps;
      wait (dropped_ps >= 0.0);
      // lock falls on the first reference cycle that is not clean, seen
      // through the logic's synchronisers
      #(16.0 * period_ps);
      if (!lock) begin
        wait (lock);
      end
      relock_ps = $realtime - dropped_ps;
    end

    // reference phase step, applied in the low phase
    if (action == "hit") begin
      @(posedge ref_clk);
      action_ps  = $realtime;
      step_ps    = hit_ps;
      step_at_ps = $realtime + 0.75 * period_ps;
    end

    // manual mode written in lock
    if (action == "mode") begin
      write_mode();
      wait (!lock);
      wait (lock && gate_en);
      relock_ps = $realtime - action_ps;
    end

    // new divide ratio
    if (action == "ratio") begin
      action_ps = $realtime;
      write_reg(ratio_addr, ratio2_data);
      wait (!lock);
      wait (lock);
      relock_ps = $realtime - action_ps;
    end

    #(tail_ns * 1000.0);
    finish_run("done");
  end

  initial begin
    #(1.0);
    #(stop_us * 1.0e6 - 1.0);
    finish_run("stop_time");
  end

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------
  always @(posedge lock) begin
    lock_rises++;
    if (lock_ps < 0.0) begin
      lock_ps   = $realtime;
      if (last_unclean_ps >= 0.0) lock_cycles = (lock_ps - last_unclean_ps) / period_ps;
      band_lock = int'(band);
      trim_lock = int'(trim);
    end
    if (action_ps >= 0.0) lock_rises_action++;
  end

  always @(negedge lock) begin
    lock_falls++;
    lock_samples = 0;
    if (action_ps >= 0.0) lock_falls_action++;
  end

  always @(posedge fault)
    if (fault_ps < 0.0) fault_ps = $realtime;

  always @(posedge lor) begin
    lor_rises++;
    if (lock_ps < 0.0) lor_before_lock++;
    if (action_ps >= 0.0) begin
      lor_rises_action++;
      if (lor_ps < 0.0) lor_ps = $realtime;
    end
  end

  always @(posedge hold)
    if (action_ps >= 0.0 && hold_ps < 0.0) hold_ps = $realtime;

  always @(negedge gate_en) begin
    gate_fall_ps = $realtime;
    if (action_ps >= 0.0 && gate_low_ps < 0.0) gate_low_ps = $realtime;
  end

  always @(band or trim)
    if (action_ps >= 0.0 && band_move_ps < 0.0 && $realtime > action_ps) band_move_ps = $realtime;

  // A gain count holds force_hi for over 1024 reference cycles, a preset for
  // far fewer.
  real force_hi_rise_ps = -1.0;

  always @(posedge force_hi) force_hi_rise_ps = $realtime;

  always @(negedge force_hi)
    if (lock_ps < 0.0 && force_hi_rise_ps >= 0.0 && $realtime - force_hi_rise_ps > 1000.0 * period_ps) calibrations++;

  real up_rise_ps = 0.0;
  real dn_rise_ps = 0.0;

  always @(posedge up) up_rise_ps = $realtime;
  always @(posedge dn) dn_rise_ps = $realtime;
  always @(negedge up) if (trace) $display("trace_pfd %.4f up %.1f ps", $realtime * 1.0e-6, $realtime - up_rise_ps);
  always @(negedge dn) if (trace) $display("trace_pfd %.4f dn %.1f ps", $realtime * 1.0e-6, $realtime - dn_rise_ps);

  // Clean cycles as the lock detector judges them: no PFD pulse as wide as
  // the chain, and one div_mid edge in the reference period. A pulse counts
  // against the cycle in which it rose.
  int mids = 0;

  always @(negedge up)
    if ($realtime - up_rise_ps >= real'(CHAIN_PS) && up_rise_ps > last_unclean_ps) last_unclean_ps = up_rise_ps;

  always @(negedge dn)
    if ($realtime - dn_rise_ps >= real'(CHAIN_PS) && dn_rise_ps > last_unclean_ps) last_unclean_ps = dn_rise_ps;

  always @(posedge div_mid) mids++;

  // The longest clean run counts only while the PFD runs.
  always @(posedge ref_clk) begin
    if (mids != 1) last_unclean_ps = $realtime;
    mids = 0;
    if (!pfd_rst && released_ps >= 0.0)
      if (($realtime - ((last_unclean_ps > released_ps) ? last_unclean_ps : released_ps)) / period_ps > clean_run_max)
        clean_run_max = ($realtime - ((last_unclean_ps > released_ps) ? last_unclean_ps : released_ps)) / period_ps;
  end

  always @(posedge div) begin
    div_count++;
    events++;
  end

  // gain counts over the last 1024 reference cycles of each forced level
  always @(posedge ref_clk) begin
    events++;
    div_history[10'(ref_count % 1024)] = div_count;
    ref_count++;
    if (lock && !finished) begin
      lock_v[lock_samples % 64] = vctrl;
      lock_samples++;
    end
    if (events > max_events) finish_run("event_limit");
    if (trace)
      $display("trace %.4f vctrl=%.4f f=%.4e band=%0d trim=%0d lock=%0d hold=%0d force=%b%b%b pfd_rst=%0d lor=%0d gate=%0d reset=%0d",
               $realtime * 1.0e-6, vctrl, f_ring_hz, band, trim, lock, hold, force_lo, force_mid, force_hi,
               pfd_rst, lor, gate_en, ring_reset);
  end

  always @(negedge force_lo)
    if (ref_count >= 1024) model_lo = int'(div_count - div_history[10'(ref_count % 1024)]);

  always @(negedge force_hi)
    if (ref_count >= 1024) model_hi = int'(div_count - div_history[10'(ref_count % 1024)]);

  always @(posedge div_mid or negedge div_mid) begin
    events++;
    if (!ring_reset && f_ring_hz > ring_max_hz) ring_max_hz = f_ring_hz;
    if (!ring_reset && lock_ps < 0.0 && f_ring_hz > probe_max_hz) probe_max_hz = f_ring_hz;
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  // Outputs are sampled every 500 ps on a grid offset from the clock edges,
  // so outputs that change on one clock edge are seen together.
  //
  // The gate may stay open without lock for gate_grace_ns, the relock time the
  // sequencer allows before it closes the gate, but it may open only in lock.
  // Hold with a force switch is the search and calibration setting, in which
  // the PFD is reset, so it is judged only while pfd_rst is low.
  logic [4:0] band_seen;
  logic [4:0] trim_seen;
  logic       lock_seen;
  logic       gate_seen;
  logic       bad_hold_force;
  logic       bad_gate;
  logic       bad_outputs;
  logic       bad_compliance;
  real        period_sum;
  real        period_mean;
  int         period_samples;
  real        lock_low_ps;

  always @(posedge gate_en)
    assert (lock)
    else begin
      fail_gate++;
      $display("assert %t: gate_en opened without lock", $realtime);
    end

  // The first comparison after a release must reach the filter, so hold is
  // low by the time the PFD leaves reset.
  always @(negedge pfd_rst) begin
    releases++;
    released_ps = $realtime;
    assert (!(release_ps >= 0.0 && hold && !lor))
    else begin
      fail_release++;
      $display("assert %t: the PFD left reset with hold high", $realtime);
    end
  end

  // The clock gate's synchroniser runs on the ring, so the ring keeps running
  // for two reference cycles after gate_en falls.
  always @(posedge ring_reset)
    assert (!(release_ps >= 0.0 && (gate_en || (gate_fall_ps >= 0.0 && $realtime - gate_fall_ps < 2.0 * period_ps - 1.0))))
    else begin
      fail_gate_order++;
      $display("assert %t: ring_reset rose %.1f ns after gate_en fell", $realtime,
               gate_en ? 0.0 : ($realtime - gate_fall_ps) / 1000.0);
    end

  // The divider's load changes only while the counter is held, and a change
  // on the edge on which ring_reset moves counts as outside it.
  real ring_rise_ps   = -1.0;
  real load_change_ps = -1.0;

  always @(posedge ring_reset) ring_rise_ps = $realtime;

  always @(load) begin
    assert (!(release_ps >= 0.0 && (!ring_reset || ring_rise_ps == $realtime)))
    else begin
      fail_load++;
      $display("assert %t: load changed to %0d with the counter running", $realtime, load);
    end
    load_change_ps = $realtime;
  end

  always @(negedge ring_reset)
    assert (!(release_ps >= 0.0 && load_change_ps == $realtime))
    else begin
      fail_load++;
      $display("assert %t: ring_reset fell on the edge that changed load", $realtime);
    end

  initial begin
    band_seen      = 5'd0;
    trim_seen      = 5'd0;
    lock_seen      = 1'b0;
    gate_seen      = 1'b0;
    bad_hold_force = 1'b0;
    bad_gate       = 1'b0;
    bad_outputs    = 1'b0;
    bad_compliance = 1'b0;
    period_sum     = 0.0;
    period_samples = 0;
    lock_low_ps    = 0.0;
    #(137.3);
    forever begin
      #(500.0);
      if (release_ps >= 0.0 && $realtime > release_ps + 20000.0) begin
        assert (!(((lock && lock_seen) || (gate_en && gate_seen)) && (band != band_seen || trim != trim_seen)))
        else begin
          fail_band_in_lock++;
          $display("assert %t: band or trim changed in lock or with the gate open (%0d,%0d to %0d,%0d)",
                   $realtime, band_seen, trim_seen, band, trim);
        end

        if (lock || !gate_en) lock_low_ps = $realtime;
        assert (!(gate_en && $realtime - lock_low_ps > gate_grace_ns * 1000.0) || bad_gate)
        else begin
          fail_gate++;
          $display("assert %t: gate_en high without lock for %.0f ns", $realtime, gate_grace_ns);
        end
        bad_gate = gate_en && $realtime - lock_low_ps > gate_grace_ns * 1000.0;

        if (hold && forced && !lor && pfd_rst) hold_force_reset++;
        assert (!(hold && forced && !lor && !pfd_rst) || bad_hold_force)
        else begin
          fail_hold_force++;
          $display("assert %t: hold and a force switch closed outside lor", $realtime);
        end
        bad_hold_force = hold && forced && !lor && !pfd_rst;

        assert (((32'(force_lo) + 32'(force_mid) + 32'(force_hi) <= 1) && load >= 4'd6 && load <= 4'd9)
                || bad_outputs)
        else begin
          fail_outputs++;
          $display("assert %t: illegal outputs force=%b%b%b load=%0d",
                   $realtime, force_lo, force_mid, force_hi, load);
        end
        bad_outputs = !((32'(force_lo) + 32'(force_mid) + 32'(force_hi) <= 1) && load >= 4'd6 && load <= 4'd9);

        // A pump pulse lifts vctrl by its charge on C2 for up to a reference
        // period, so the check holds the mean over each reference period.
        period_sum += vctrl;
        period_samples++;
        if (period_samples == 8) begin
          period_mean = period_sum / 8.0;
          assert ((period_mean >= compliance_lo && period_mean <= compliance_hi) || bad_compliance)
          else begin
            fail_compliance++;
            $display("assert %t: vctrl %.3f V over a reference period, outside the pump compliance",
                     $realtime, period_mean);
          end
          bad_compliance = !(period_mean >= compliance_lo && period_mean <= compliance_hi);
          period_sum = 0.0;
          period_samples = 0;
        end

        if (lor) begin
          if (band != band_seen) band_lor_changes++;
          if (trim != trim_seen) trim_lor_changes++;
          if (gate_en) gate_in_lor++;
        end
        if (vctrl < run_min_v) run_min_v = vctrl;
        if (vctrl > run_max_v) run_max_v = vctrl;
        if (stop_at_ps >= 0.0 && $realtime >= stop_at_ps
            && (first_return_ps < 0.0 || $realtime < first_return_ps)) begin
          if (vctrl < loss_min_v) loss_min_v = vctrl;
          if (vctrl > loss_max_v) loss_max_v = vctrl;
          return_v = vctrl;
        end
      end
      band_seen = band;
      trim_seen = trim;
      lock_seen = lock;
      gate_seen = gate_en;
    end
  end

endmodule
