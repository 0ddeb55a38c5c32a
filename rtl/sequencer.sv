// ============================================================================
// sequencer.sv  Start-up, calibration and supervision sequence
// ============================================================================
`timescale 1ps / 1fs

module sequencer #(
    parameter int BIAS_CYCLES   = 3072,
    parameter int SETTLE        = 64,
    parameter int GATE_CLOSE    = 4,
    parameter int LOCK_TIMEOUT  = 1000,
    parameter int SLIP_LIMIT    = 8,
    parameter int SEARCH_LIMIT  = 3,
    parameter int SEARCH_CLEAR  = 65536,
    parameter int REF_RETURN    = 4,
    parameter int ALIGN_CYCLES  = 2
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [3:0] ratio_load,
    input  logic       ratio_write,
    input  logic       restart,
    input  logic       manual_mode,

    input  logic       search_done,
    input  logic       search_fail,
    input  logic       search_ring_reset,
    input  logic [4:0] band,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic       trim_force_lo,
    input  logic       trim_force_hi,
    input  logic       move_up,
    input  logic       move_down,
    input  logic       preset_lo,
    input  logic       preset_hi,
    input  logic       lock,
    input  logic       slip,
    input  logic       lor,

    output logic       search_enable,
    output logic       trim_enable,
    output logic       step_up,
    output logic       step_down,
    output logic [3:0] load,
    output logic       bias_en,
    output logic       ring_reset,
    output logic       hold,
    output logic       force_lo,
    output logic       force_mid,
    output logic       force_hi,
    output logic       pfd_rst,
    output logic       gate_en,
    output logic       lock_enable,
    output logic       lor_arm,
    output logic       recover,
    output logic       manual,
    output logic       fault,
    output logic [2:0] fault_cause,
    output logic [3:0] state
);

    // ------------------------------------------------------------------------
    // States and fault causes
    // ------------------------------------------------------------------------
    localparam logic [3:0] BIAS    = 4'd0;
    localparam logic [3:0] START   = 4'd1;
    localparam logic [3:0] SEARCH  = 4'd2;
    localparam logic [3:0] CAL     = 4'd3;
    localparam logic [3:0] PREDICT = 4'd4;
    localparam logic [3:0] PRESET  = 4'd5;
    localparam logic [3:0] RELEASE = 4'd6;
    localparam logic [3:0] ACQUIRE = 4'd7;
    localparam logic [3:0] LOCKED  = 4'd8;
    localparam logic [3:0] RELOCK  = 4'd9;
    localparam logic [3:0] LOSS    = 4'd10;
    localparam logic [3:0] RECOVER = 4'd11;
    localparam logic [3:0] RESTART = 4'd12;
    localparam logic [3:0] FAULT   = 4'd13;

    localparam logic [2:0] CAUSE_NONE  = 3'd0;
    localparam logic [2:0] CAUSE_RANGE = 3'd1;
    localparam logic [2:0] CAUSE_GAIN  = 3'd2;
    localparam logic [2:0] CAUSE_REACH = 3'd3;
    localparam logic [2:0] CAUSE_LOCK  = 3'd4;

    logic [11:0] timer;
    logic [15:0] held;
    logic [3:0]  slips;
    logic [1:0]  searches;
    logic        moved;
    logic        preset_low;
    logic        preset_high;
    logic        mode_change;
    logic        request;
    logic        give_up;

    // The mode in use is the one taken at START. A different value in the
    // register restarts the sequence, except while the sequence is on its
    // way to START anyway.
    assign mode_change = manual_mode != manual && state != BIAS && state != START && state != RESTART;
    assign request     = ratio_write || restart || mode_change;
    assign give_up     = searches == 2'(SEARCH_LIMIT - 1);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= BIAS;
            timer       <= '0;
            held        <= '0;
            slips       <= '0;
            searches    <= '0;
            moved       <= 1'b0;
            preset_low  <= 1'b0;
            preset_high <= 1'b0;
            load        <= 4'd8;
            step_up     <= 1'b0;
            step_down   <= 1'b0;
            lor_arm     <= 1'b0;
            recover     <= 1'b0;
            manual      <= 1'b0;
            gate_en     <= 1'b0;
            fault       <= 1'b0;
            fault_cause <= CAUSE_NONE;
        end else begin
            step_up   <= 1'b0;
            step_down <= 1'b0;
            timer     <= timer + 1'b1;
            held      <= '0;

            if (request && state != BIAS) begin
                // The gate closes before anything else moves.
                gate_en     <= 1'b0;
                lor_arm     <= 1'b0;
                recover     <= 1'b0;
                fault       <= 1'b0;
                fault_cause <= CAUSE_NONE;
                searches    <= '0;
                timer       <= '0;
                state       <= RESTART;
            end else begin
                case (state)
                    BIAS: begin
                        if (timer == 12'(BIAS_CYCLES - 1))
                            state <= START;
                    end

                    // The ring has been in reset since the restart's gate
                    // wait, so the new load reaches a held counter.
                    START: begin
                        load        <= ratio_load;
                        manual      <= manual_mode;
                        moved       <= 1'b0;
                        preset_low  <= 1'b0;
                        preset_high <= 1'b0;
                        timer       <= '0;
                        state       <= manual_mode ? PRESET : SEARCH;
                    end

                    SEARCH: begin
                        if (search_enable && search_fail) begin
                            fault_cause <= CAUSE_RANGE;
                            state       <= FAULT;
                        end else if (search_enable && search_done) begin
                            state <= CAL;
                        end
                    end

                    CAL: begin
                        if (trim_enable && trim_fail) begin
                            fault_cause <= CAUSE_GAIN;
                            state       <= FAULT;
                        end else if (trim_enable && trim_done) begin
                            state <= PREDICT;
                        end
                    end

                    // One move of one band, then the band must reach.
                    PREDICT: begin
                        timer <= '0;
                        if (!move_up && !move_down) begin
                            preset_low  <= preset_lo;
                            preset_high <= preset_hi;
                            state       <= PRESET;
                        end else if (!moved && move_up && band != 5'd31) begin
                            moved   <= 1'b1;
                            step_up <= 1'b1;
                            state   <= CAL;
                        end else if (!moved && move_down && band != 5'd0) begin
                            moved     <= 1'b1;
                            step_down <= 1'b1;
                            state     <= CAL;
                        end else begin
                            fault_cause <= CAUSE_REACH;
                            state       <= FAULT;
                        end
                    end

                    PRESET: begin
                        if (timer == 12'(SETTLE - 1)) begin
                            timer <= '0;
                            state <= RELEASE;
                        end
                    end

                    RELEASE: begin
                        if (timer == 12'(ALIGN_CYCLES + 1)) begin
                            timer <= '0;
                            state <= ACQUIRE;
                        end
                    end

                    ACQUIRE: begin
                        if (lock) begin
                            gate_en <= 1'b1;
                            lor_arm <= 1'b1;
                            state   <= LOCKED;
                        end else if (timer == 12'(LOCK_TIMEOUT - 1)) begin
                            timer <= '0;
                            if (give_up) begin
                                fault_cause <= CAUSE_LOCK;
                                state       <= FAULT;
                            end else begin
                                searches <= searches + 1'b1;
                                state    <= RESTART;
                            end
                        end
                    end

                    // A brief lock does not clear the count of failed
                    // searches, so a loop that keeps slipping still ends in
                    // fault.
                    LOCKED: begin
                        timer <= '0;
                        slips <= '0;
                        if (held == 16'(SEARCH_CLEAR - 1)) begin
                            held     <= held;
                            searches <= '0;
                        end else begin
                            held <= held + 1'b1;
                        end

                        if (lor)
                            state <= LOSS;
                        else if (!lock)
                            state <= RELOCK;
                    end

                    // The gate stays as it was until lock returns or the
                    // sequence restarts.
                    RELOCK: begin
                        if (slip && slips != 4'd15)
                            slips <= slips + 1'b1;

                        if (lor) begin
                            timer <= '0;
                            state <= LOSS;
                        end else if (lock) begin
                            gate_en <= 1'b1;
                            state   <= LOCKED;
                        end else if (timer == 12'(LOCK_TIMEOUT - 1) || slips == 4'(SLIP_LIMIT)) begin
                            gate_en <= 1'b0;
                            timer   <= '0;
                            if (give_up) begin
                                fault_cause <= CAUSE_LOCK;
                                state       <= FAULT;
                            end else begin
                                searches <= searches + 1'b1;
                                state    <= RESTART;
                            end
                        end
                    end

                    // This state is reached only with the reference running
                    // again. After REF_RETURN edges the detector is told to
                    // let go, and the loop is released once lor has fallen.
                    LOSS: begin
                        gate_en <= 1'b0;
                        if (timer == 12'(REF_RETURN - 1))
                            recover <= 1'b1;

                        if (recover && !lor) begin
                            recover <= 1'b0;
                            timer   <= '0;
                            state   <= RECOVER;
                        end else if (timer == 12'(LOCK_TIMEOUT - 1)) begin
                            recover <= 1'b0;
                            timer   <= '0;
                            state   <= RESTART;
                        end
                    end

                    RECOVER: begin
                        if (timer == 12'(ALIGN_CYCLES + 1)) begin
                            timer <= '0;
                            slips <= '0;
                            state <= RELOCK;
                        end
                    end

                    RESTART: begin
                        gate_en <= 1'b0;
                        lor_arm <= 1'b0;
                        if (timer == 12'(GATE_CLOSE - 1))
                            state <= START;
                    end

                    FAULT: begin
                        gate_en <= 1'b0;
                        lor_arm <= 1'b0;
                        fault   <= 1'b1;
                    end

                    default: state <= FAULT;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Controls
    // ------------------------------------------------------------------------
    // Registered from the state, so that each control changes on one edge and
    // at most one force switch is closed at a time.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_enable <= 1'b0;
            trim_enable   <= 1'b0;
            bias_en       <= 1'b0;
            ring_reset    <= 1'b1;
            hold          <= 1'b1;
            force_lo      <= 1'b0;
            force_mid     <= 1'b0;
            force_hi      <= 1'b0;
            pfd_rst       <= 1'b1;
            lock_enable   <= 1'b0;
        end else begin
            search_enable <= state == SEARCH && !request;
            trim_enable   <= state == CAL && !request;
            bias_en       <= 1'b1;
            lock_enable   <= state == ACQUIRE || state == LOCKED || state == RELOCK;

            // The ring and the counter restart on the reference edge that
            // releases the PFD, so the first comparison after a release starts
            // near zero phase error instead of anywhere in the period.
            //
            // A restart or a fault keeps the ring running for two cycles after
            // gate_en falls, because the clock gate's synchroniser runs on the
            // ring and cannot close the gate once the ring has stopped.
            case (state)
                SEARCH:  ring_reset <= search_ring_reset;
                BIAS,
                START:   ring_reset <= 1'b1;
                RESTART,
                FAULT:   ring_reset <= ring_reset || timer >= 12'(GATE_CLOSE - 2);
                RELEASE,
                RECOVER: ring_reset <= timer < 12'(ALIGN_CYCLES);
                default: ring_reset <= 1'b0;
            endcase

            case (state)
                CAL: begin
                    force_lo  <= trim_force_lo;
                    force_mid <= !trim_force_lo && !trim_force_hi;
                    force_hi  <= trim_force_hi;
                end
                PRESET: begin
                    force_lo  <= preset_low;
                    force_mid <= !preset_low && !preset_high;
                    force_hi  <= preset_high;
                end
                RELEASE, ACQUIRE, LOCKED, RELOCK, RECOVER: begin
                    force_lo  <= 1'b0;
                    force_mid <= 1'b0;
                    force_hi  <= 1'b0;
                end
                default: begin
                    force_lo  <= 1'b0;
                    force_mid <= 1'b1;
                    force_hi  <= 1'b0;
                end
            endcase

            // hold falls with the ring's release, half a cycle before the PFD
            // leaves reset, so the first pump pulse reaches the filter.
            case (state)
                RELEASE, RECOVER: begin
                    pfd_rst <= timer < 12'(ALIGN_CYCLES);
                    hold    <= timer < 12'(ALIGN_CYCLES);
                end
                ACQUIRE, LOCKED, RELOCK: begin
                    pfd_rst <= 1'b0;
                    hold    <= 1'b0;
                end
                default: begin
                    pfd_rst <= 1'b1;
                    hold    <= 1'b1;
                end
            endcase
        end
    end

endmodule
