// ============================================================================
// cosim_logic_pass.v : pass-through image of the logic's d_cosim vectors
// ============================================================================
`timescale 1ns / 1ps

// Each output bit gets its own function of the inputs over the patterns of
// cosim_logic_pass.sp (none, then each input alone), so any swap or
// reversal of the vectors changes a word. The ports are those of
// tsia_logic_cosim: 8 bits in, 15 and 22 bits out.
module cosim_logic_pass (
    input  wire [7:0]  din,
    output wire [14:0] dout,
    output wire [21:0] dout_result
);

    assign {dout, dout_result} = {din, ~din, din | {din[0], din[7:1]},
                                  ~(din | {din[2:0], din[7:3]}), 1'b1, 1'b0,
                                  din[0] | din[2], din[1] | din[3], din[2] | din[4]};

endmodule
