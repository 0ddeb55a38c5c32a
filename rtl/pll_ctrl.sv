// ============================================================================
// pll_ctrl.sv  Calibration and supervision logic of the PLL
// ============================================================================
`timescale 1ps / 1fs

// The two waits and the lock count are shortened only by the transistor loop
// bench, whose run cannot afford ten microseconds of bias settling or 256
// clean cycles before its own lock window. The bias wait of 12.29 us covers
// the vbn filter's settling to 1% with its R and C both at 1.2 times nominal
// (10.8 us at ss, six of its 1.87 us time constants). DELAY_PS sets the
// pulse-width chain in simulation only, and the synthesised chain has its own.
module pll_ctrl #(
    parameter int BIAS_CYCLES   = 3072,
    parameter int SETTLE_CYCLES = 64,
    parameter int LOCK_CYCLES   = 256,
    parameter int DELAY_PS      = 200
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

    logic        ref_rst_n;
    logic        count_rst_n;
    logic        watch_rst_n;

    logic [3:0]  ratio_load;
    logic        ratio_write;
    logic        restart;
    logic        manual_mode;
    logic [4:0]  manual_band;
    logic [4:0]  manual_trim;

    logic        count_start;
    logic        count_done;
    logic [11:0] count;

    logic        search_enable;
    logic        search_start;
    logic        search_ring_reset;
    logic        search_done;
    logic        search_fail;
    logic [4:0]  search_band;
    logic        step_up;
    logic        step_down;

    logic        trim_enable;
    logic        trim_start;
    logic        trim_force_lo;
    logic        trim_force_hi;
    logic        trim_done;
    logic        trim_fail;
    logic [4:0]  trim_code;
    logic [11:0] count_lo;
    logic [11:0] count_hi;

    logic        move_up;
    logic        move_down;
    logic        preset_lo;
    logic        preset_hi;

    logic        lock_enable;
    logic        lock_found;
    logic        slip;
    logic        lor_arm;
    logic        recover;
    logic        lor_hold;
    logic        lor_flag;
    logic        lor_sync;
    logic        lock_sync;
    logic        manual;

    logic        seq_hold;
    logic        seq_pfd_rst;
    logic        pfd_rst_late;
    logic        seq_force_mid;
    logic        seq_gate_en;
    logic [2:0]  fault_cause;
    logic [3:0]  state;
    logic [1:0]  ratio_index;

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------
    // The counter side is held while the ring is, and the loss-of-reference
    // detector while it is not armed, so neither depends on div_mid edges to
    // clear.
    reset_sync u_ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    reset_sync u_count_reset (
        .clk        (div_mid),
        .rst_n      (rst_n && !ring_reset),
        .rst_sync_n (count_rst_n)
    );

    reset_sync u_watch_reset (
        .clk        (div_mid),
        .rst_n      (rst_n && lor_arm),
        .rst_sync_n (watch_rst_n)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    registers u_registers (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .addr        (addr),
        .wdata       (wdata),
        .we          (we),
        .rdata       (rdata),
        .lock        (lock_sync),
        .lor         (lor_sync),
        .fault       (fault),
        .fault_cause (fault_cause),
        .state       (state),
        .band        (band),
        .trim        (trim),
        .count_lo    (count_lo),
        .count_hi    (count_hi),
        .ratio_load  (ratio_load),
        .ratio_write (ratio_write),
        .restart     (restart),
        .manual_mode (manual_mode),
        .manual_band (manual_band),
        .manual_trim (manual_trim)
    );

    // ------------------------------------------------------------------------
    // Frequency count
    // ------------------------------------------------------------------------
    assign count_start = search_start || trim_start;

    freq_counter u_counter (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .div_mid     (div_mid),
        .div_rst_n   (count_rst_n),
        .enable      (search_enable || trim_enable),
        .start       (count_start),
        .long_window (trim_enable),
        .done        (count_done),
        .count       (count)
    );

    // ------------------------------------------------------------------------
    // Band search and pump trim
    // ------------------------------------------------------------------------
    assign ratio_index = 2'(load - 4'd6);

    band_search u_search (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .enable      (search_enable),
        .ratio_index (ratio_index),
        .step_up     (step_up),
        .step_down   (step_down),
        .count_done  (count_done),
        .count       (count),
        .count_start (search_start),
        .ring_reset  (search_ring_reset),
        .band        (search_band),
        .done        (search_done),
        .fail        (search_fail)
    );

    pump_trim u_trim (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .enable      (trim_enable),
        .count_done  (count_done),
        .count       (count),
        .count_start (trim_start),
        .force_lo    (trim_force_lo),
        .force_hi    (trim_force_hi),
        .count_lo    (count_lo),
        .count_hi    (count_hi),
        .trim        (trim_code),
        .done        (trim_done),
        .fail        (trim_fail)
    );

    lock_point u_lock_point (
        .count_lo  (count_lo),
        .count_hi  (count_hi),
        .move_up   (move_up),
        .move_down (move_down),
        .preset_lo (preset_lo),
        .preset_hi (preset_hi)
    );

    // The mode in use is the one the sequencer took at its start.
    assign band = manual ? manual_band : search_band;
    assign trim = manual ? manual_trim : trim_code;

    // ------------------------------------------------------------------------
    // Lock and loss of reference
    // ------------------------------------------------------------------------
    lock_detect #(
        .LOCK_CYCLES (LOCK_CYCLES),
        .DELAY_PS    (DELAY_PS)
    ) u_lock_detect (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .div_mid   (div_mid),
        .div_rst_n (count_rst_n),
        .rst_n     (rst_n),
        .up        (up),
        .dn        (dn),
        .enable    (lock_enable),
        .lock      (lock_found),
        .slip      (slip)
    );

    lor_detect u_lor_detect (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .div_mid   (div_mid),
        .div_rst_n (watch_rst_n),
        .lock      (lock_found),
        .recover   (recover),
        .hold      (lor_hold),
        .lor       (lor_flag)
    );

    sync_bit u_lor_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (lor_flag),
        .q     (lor_sync)
    );

    // The lock output mixes in lor from the divider domain, so the register
    // read takes it through its own synchroniser.
    sync_bit u_lock_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (lock),
        .q     (lock_sync)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    sequencer #(
        .BIAS_CYCLES (BIAS_CYCLES),
        .SETTLE      (SETTLE_CYCLES)
    ) u_sequencer (
        .clk               (ref_clk),
        .rst_n             (ref_rst_n),
        .ratio_load        (ratio_load),
        .ratio_write       (ratio_write),
        .restart           (restart),
        .manual_mode       (manual_mode),
        .search_done       (search_done),
        .search_fail       (search_fail),
        .search_ring_reset (search_ring_reset),
        .band              (search_band),
        .trim_done         (trim_done),
        .trim_fail         (trim_fail),
        .trim_force_lo     (trim_force_lo),
        .trim_force_hi     (trim_force_hi),
        .move_up           (move_up),
        .move_down         (move_down),
        .preset_lo         (preset_lo),
        .preset_hi         (preset_hi),
        .lock              (lock_found),
        .slip              (slip),
        .lor               (lor_sync),
        .search_enable     (search_enable),
        .trim_enable       (trim_enable),
        .step_up           (step_up),
        .step_down         (step_down),
        .load              (load),
        .bias_en           (bias_en),
        .ring_reset        (ring_reset),
        .hold              (seq_hold),
        .force_lo          (force_lo),
        .force_mid         (seq_force_mid),
        .force_hi          (force_hi),
        .pfd_rst           (seq_pfd_rst),
        .gate_en           (seq_gate_en),
        .lock_enable       (lock_enable),
        .lor_arm           (lor_arm),
        .recover           (recover),
        .manual            (manual),
        .fault             (fault),
        .fault_cause       (fault_cause),
        .state             (state)
    );

    // ------------------------------------------------------------------------
    // Outputs shared with the divider domain
    // ------------------------------------------------------------------------
    // lor acts without the reference clock: it closes force_mid, holds the
    // pump and drops gate_en straight from its divider-domain flop.
    assign hold      = seq_hold || lor_hold;

    // The counter's first div edge comes about one prescaler cycle after the
    // ring leaves reset, just after the reference edge that released it. The
    // PFD's release is therefore held half a reference period longer, to the
    // falling edge, so that the PFD meets the next reference edge before that
    // div edge. The reset itself still rises with the sequencer's.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            pfd_rst_late <= 1'b1;
        else
            pfd_rst_late <= seq_pfd_rst;
    end

    assign pfd_rst = seq_pfd_rst || pfd_rst_late;

    assign force_mid = seq_force_mid || lor_flag;
    assign gate_en   = seq_gate_en && !lor_flag;
    assign lock      = lock_found && !lor_flag;
    assign lor       = lor_flag;

endmodule
