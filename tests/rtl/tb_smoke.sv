// ============================================================================
// tb_smoke.sv  Directed run of the logic around an idealised loop
// ============================================================================
`timescale 1ps / 1fs

module tb_smoke;

    // ------------------------------------------------------------------------
    // Loop figures
    // ------------------------------------------------------------------------
    localparam real STEP_PS    = 5.0;
    localparam real VDD        = 0.7;
    localparam real KVCO_GHZ   = -2.5;
    localparam real V_CENTRE   = 0.35;
    localparam real UNIT_AMP   = 2.5e-6;
    localparam real R_FILTER   = 6.0e3;
    localparam real C1         = 16.0e-12;
    localparam real C2         = 0.9e-12;

    logic       ref_clk = 1'b0;
    logic       div = 1'b0;
    logic       div_mid = 1'b0;
    logic       rst_n = 1'b0;
    logic       up = 1'b0;
    logic       dn = 1'b0;
    logic [3:0] addr = 4'h4;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;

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

    pll_ctrl dut (.*);

    real    ring_scale = 1.0;
    real    v_c1 = 0.0;
    real    v_ctrl = 0.0;
    real    phase = 0.0;
    real    f_ghz = 0.0;
    real    highest_div_mhz = 0.0;
    int     ref_steps = 0;
    int     reset_count = 0;
    bit     ref_running = 1'b1;
    bit     pinned = 1'b0;
    int     pfd_reset = 6;
    bit     wrong_mode = 1'b0;
    int     wrong_starts = 0;
    logic   ring_reset_previous = 1'b1;
    logic   ref_previous = 1'b0;
    logic   div_previous = 1'b0;

    // ------------------------------------------------------------------------
    // Reference, ring, divider, PFD, pump and filter in fixed steps
    // ------------------------------------------------------------------------
    initial begin
        forever begin
            real ratio;
            real i_pump;
            real i_r;

            #(STEP_PS);

            // Reference
            ref_steps = ref_steps + 1;
            if (ref_steps == 400) begin
                ref_steps = 0;
                if (ref_running)
                    ref_clk = !ref_clk;
            end

            // Force switches
            if (force_lo || force_mid || force_hi) begin
                v_ctrl = force_lo ? 0.40 * VDD : force_mid ? 0.50 * VDD : 0.60 * VDD;
                v_c1   = v_ctrl;
            end

            // Ring and divider
            ratio = 2.0 * real'(load);
            if (ring_reset_previous && !ring_reset) begin
                wrong_mode = wrong_starts > 0;
                if (wrong_mode)
                    wrong_starts = wrong_starts - 1;
            end
            ring_reset_previous = ring_reset;

            f_ghz = ring_scale * (2.3 + 0.115 * real'(band)) + KVCO_GHZ * (v_ctrl - V_CENTRE);
            if (wrong_mode)
                f_ghz = 1.9 * f_ghz;
            if (pinned && !force_lo && !force_mid && !force_hi && f_ghz > 0.995 * 0.25 * ratio)
                f_ghz = 0.995 * 0.25 * ratio;
            if (f_ghz < 0.1)
                f_ghz = 0.1;
            if (ring_reset) begin
                phase   = 0.0;
                div     = 1'b0;
                div_mid = 1'b0;
            end else begin
                phase = phase + f_ghz * STEP_PS * 1.0e-3;
                if (phase >= ratio) begin
                    phase   = phase - ratio;
                    div     = 1'b1;
                    div_mid = 1'b0;
                end else if (div && phase >= ratio / 2.0) begin
                    div     = 1'b0;
                    div_mid = 1'b1;
                end
                if (ratio > 0.0 && 1.0e3 * f_ghz / ratio > highest_div_mhz)
                    highest_div_mhz = 1.0e3 * f_ghz / ratio;
            end

            // PFD with a reset delay
            if (pfd_rst) begin
                up = 1'b0;
                dn = 1'b0;
                reset_count = 0;
            end else begin
                if (ref_clk && !ref_previous)
                    up = 1'b1;
                if (div && !div_previous)
                    dn = 1'b1;
                if (up && dn) begin
                    reset_count = reset_count + 1;
                    if (reset_count == pfd_reset) begin
                        up = 1'b0;
                        dn = 1'b0;
                        reset_count = 0;
                    end
                end
            end
            ref_previous = ref_clk;
            div_previous = div;

            // Pump, wired for the ring's negative gain, and filter
            i_pump = hold ? 0.0 : UNIT_AMP * real'(trim) * ((dn ? 1.0 : 0.0) - (up ? 1.0 : 0.0));
            if (!force_lo && !force_mid && !force_hi) begin
                i_r    = (v_ctrl - v_c1) / R_FILTER;
                v_c1   = v_c1 + i_r / C1 * STEP_PS * 1.0e-12;
                v_ctrl = v_ctrl + (i_pump - i_r) / C2 * STEP_PS * 1.0e-12;
                if (v_ctrl < 0.0)
                    v_ctrl = 0.0;
                if (v_ctrl > VDD)
                    v_ctrl = VDD;
            end

            if (int'(force_lo) + int'(force_mid) + int'(force_hi) > 1)
                $fatal(1, "smoke: two force switches closed at %0t ps", $time);
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    logic [3:0] state_previous;

    initial state_previous = 4'hF;
    realtime    hold_time;
    realtime    lost_time;
    realtime    lor_time;

    always @(rdata) begin
        if (addr == 4'h4 && rdata[7:4] != state_previous) begin
            $display("smoke: %9.3f us  state %0d  band %0d  trim %0d", $realtime / 1.0e6, rdata[7:4], band, trim);
            state_previous = rdata[7:4];
        end
    end

    task automatic write_register(input logic [3:0] address, input logic [7:0] value);
        @(negedge ref_clk);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge ref_clk);
        we    = 1'b0;
        addr  = 4'h4;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] value);
        @(negedge ref_clk);
        addr  = address;
        #1;
        value = rdata;
        addr  = 4'h4;
    endtask

    task automatic expect_lock(input string what, input realtime limit_us);
        realtime start;
        start = $realtime;
        while (!lock && !fault && $realtime - start < limit_us * 1.0e6)
            @(posedge ref_clk);
        if (!lock)
            $fatal(1, "smoke: no lock for %s (fault %0b)", what, fault);
        $display("smoke: %s locked after %.3f us, band %0d trim %0d vctrl %.3f V",
                 what, ($realtime - start) / 1.0e6, band, trim, v_ctrl);
    endtask

    bit lock_seen;
    bit lor_seen;

    initial begin
        lock_seen = 1'b0;
        lor_seen  = 1'b0;
        forever begin
            @(posedge lock or posedge lor);
            if (lock)
                lock_seen = 1'b1;
            if (lor)
                lor_seen = 1'b1;
        end
    end

    task automatic expect_fault(input logic [2:0] cause, input realtime limit_us);
        logic [7:0] value;
        while (!fault && $realtime < limit_us * 1.0e6)
            @(posedge ref_clk);
        read_register(4'hB, value);
        if (!fault || value[2:0] != cause || gate_en)
            $fatal(1, "smoke: fault %0b cause %0d gate %0b, cause %0d expected", fault, value[2:0], gate_en, cause);
        $display("smoke: fault cause %0d at %.3f us", value[2:0], $realtime / 1.0e6);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    task automatic cold_start();
        logic [7:0] low;
        logic [7:0] high;

        expect_lock("cold start", 60.0);
        repeat (2) @(posedge ref_clk);
        if (!gate_en || fault || band != 5'd15 || trim != 5'd16)
            $fatal(1, "smoke: cold start ended with gate %0b fault %0b band %0d trim %0d", gate_en, fault, band, trim);
        read_register(4'h7, low);
        read_register(4'h8, high);
        $display("smoke: count_lo %0d", {high[3:0], low});
        read_register(4'h9, low);
        read_register(4'hA, high);
        $display("smoke: count_hi %0d", {high[3:0], low});
        repeat (500) @(posedge ref_clk);
        if (!lock || !gate_en)
            $fatal(1, "smoke: lock not held");
    endtask

    task automatic missing_edge();
        realtime edge_time;

        @(posedge ref_clk);
        #1000;
        ref_running = 1'b0;
        #4000;
        ref_running = 1'b1;
        edge_time = $realtime - 1000.0;
        wait (hold);
        $display("smoke: hold %.2f ns after the missing edge", ($realtime - edge_time) / 1.0e3);
        wait (!hold);
        $display("smoke: hold released %.2f ns after the missing edge", ($realtime - edge_time) / 1.0e3);
        repeat (8) @(posedge ref_clk);
        if (lock)
            $fatal(1, "smoke: lock kept through a missing edge");
        expect_lock("missing edge", 2.0);
        if (lor_seen || band != 5'd15 || !gate_en)
            $fatal(1, "smoke: one missing edge raised lor %0b or moved band %0d", lor_seen, band);
    endtask

    task automatic reference_loss();
        @(posedge ref_clk);
        #1000;
        ref_running = 1'b0;
        lost_time = $realtime;
        wait (hold);
        hold_time = $realtime;
        wait (lor);
        lor_time = $realtime;
        $display("smoke: hold %.2f ns after the last edge", (hold_time - lost_time + 1000.0) / 1.0e3);
        $display("smoke: lor %.2f ns after the last edge, hold %0b gate %0b force_mid %0b",
                 (lor_time - lost_time + 1000.0) / 1.0e3, hold, gate_en, force_mid);
        if (!hold || gate_en || !force_mid || band != 5'd15 || lor_time - lost_time + 1000.0 > 16000.0)
            $fatal(1, "smoke: loss of reference not handled");
        #200000;
        ref_running = 1'b1;
        expect_lock("relock", 2.0);
    endtask

    task automatic ratio_writes();
        logic [7:0] status;

        write_register(4'h1, 8'd12);
        @(posedge ref_clk);
        #1;
        if (gate_en)
            $fatal(1, "smoke: gate open after a ratio write");
        repeat (8) @(posedge ref_clk);
        expect_lock("ratio 12", 60.0);
        if (load != 4'd6)
            $fatal(1, "smoke: load %0d after a ratio write", load);

        write_register(4'h1, 8'd13);
        read_register(4'h4, status);
        if (!status[3] || load != 4'd6 || !lock)
            $fatal(1, "smoke: ratio 13 accepted");
    endtask

    initial begin
        string name;

        if (!$value$plusargs("case=%s", name))
            name = "cold";
        $display("smoke: case %s", name);

        case (name)
            "dead":   ring_scale = 0.5;
            "wrong":  wrong_starts = 2;
            "pinned": pinned = 1'b1;
            "pulse150": pfd_reset = 30;
            "pulse250": pfd_reset = 50;
            default:  ;
        endcase

        #20000;
        rst_n = 1'b1;

        case (name)
            "cold": begin
                cold_start();
                reference_loss();
                ratio_writes();
            end
            "edge": begin
                cold_start();
                missing_edge();
            end
            "restart": begin
                #5000000;
                write_register(4'h0, 8'h01);
                cold_start();
            end
            "wrong": begin
                cold_start();
                if (wrong_starts != 0)
                    $fatal(1, "smoke: the wrong-mode starts were not all taken");
            end
            "dead": begin
                expect_fault(3'd1, 40.0);
                if (lock_seen || lor_seen)
                    $fatal(1, "smoke: lock or lor during a failed search");
            end
            "pulse150": cold_start();
            "pulse250",
            "pinned": begin
                expect_fault(3'd4, 120.0);
                if (lock_seen)
                    $fatal(1, "smoke: %s was declared locked", name);
            end
            default: $fatal(1, "smoke: unknown case %s", name);
        endcase

        $display("smoke: highest div_mid %.1f MHz", highest_div_mhz);
        $display("smoke: PASS");
        $finish;
    end

endmodule
