// ============================================================================
// lock_point.sv  Lock-point prediction from the gain counts
// ============================================================================
`timescale 1ps / 1fs

module lock_point #(
    parameter int TARGET = 1024
) (
    input  logic [11:0] count_lo,
    input  logic [11:0] count_hi,
    output logic        move_up,
    output logic        move_down,
    output logic        preset_lo,
    output logic        preset_hi
);

    // The counts at 0.40 and 0.60 of vdd extrapolate to 1.25*count_lo -
    // 0.25*count_hi at 0.35 of vdd. The ring's gain is negative, so the band is
    // too slow when that count is short of the target and too fast when the
    // count at 0.60 of vdd is still above it.
    //
    // The reach is judged at 0.35 of vdd because the tuning curves flatten
    // below 0.40 of vdd. Over the ring tables the frequency at 0.20 V lies
    // 0.27 to 1.6 gains above the count at 0.40 of vdd, where a line to 0.30
    // of vdd takes 0.5, and a top band 2% short of the target passed.
    localparam logic signed [15:0] TARGET_COUNT = 16'(TARGET);

    logic signed [15:0] low;
    logic signed [15:0] high;
    logic signed [15:0] gain;
    logic signed [15:0] reach_x4;
    logic signed [15:0] excess_x4;

    assign low       = $signed({4'b0000, count_lo});
    assign high      = $signed({4'b0000, count_hi});
    assign gain      = low - high;
    assign reach_x4  = 16'sd5 * low - high;
    assign excess_x4 = 16'sd4 * (low - TARGET_COUNT);

    assign move_up   = reach_x4 < 16'sd4 * TARGET_COUNT;
    assign move_down = !move_up && high > TARGET_COUNT;

    // Nearest force level to the predicted lock point (below 0.45 or above
    // 0.55 of vdd)
    assign preset_lo = excess_x4 < gain;
    assign preset_hi = !preset_lo && excess_x4 > 16'sd3 * gain;

endmodule
