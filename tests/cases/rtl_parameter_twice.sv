// Test input: a module that gives TRIM_K twice
module twice #(
    parameter int TRIM_K   = 1434,
    parameter int GAIN_MIN = 46
) ();
endmodule

module again #(
    parameter int TRIM_K = 1000
) ();
endmodule
