// ============================================================================
// rtl_broken.sv : logic source that does not compile
// ============================================================================
`timescale 1ns / 1ps

module tsia_cal (
    input  logic clk,
    output logic done
);
    always_ff @(posedge clk)
        done <= ;
endmodule
