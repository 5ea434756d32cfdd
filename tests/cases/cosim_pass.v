// ============================================================================
// cosim_pass.v : pass-through image that checks the d_cosim bit order
// ============================================================================
`timescale 1ns / 1ps

// Every output bit gets its own function of the inputs over the four input
// patterns of cosim_pass.sp, so any swap or reversal changes a word.
module cosim_pass (
    input  wire [3:0]  din,
    output wire [10:0] dout
);

    assign dout = {din, ~din, 1'b1, din[3] | din[2], din[1] | din[0]};

endmodule
