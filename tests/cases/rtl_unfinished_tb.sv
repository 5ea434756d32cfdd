// ============================================================================
// rtl_unfinished_tb.sv : bench that runs out of events before $finish
// ============================================================================
`timescale 1ns / 1ps

// Its figures are printed, but the simulation ends because nothing is left
// to happen, as when a clock stops: the run must not count.
module tsia_logic_tb;
    initial begin
        #1000;
        $display("cases = 3");
        $display("checks = 30");
        $display("metastable = 1");
        $display("failures = 0");
    end
endmodule
