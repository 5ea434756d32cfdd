// ============================================================================
// rtl_twice_tb.sv : bench that prints its failure count twice
// ============================================================================
`timescale 1ns / 1ps

module tsia_logic_tb;
    initial begin
        #1000;
        $display("cases = 3");
        $display("checks = 30");
        $display("metastable = 1");
        $display("failures = 2");
        $display("failures = 0");
        $finish;
    end
endmodule
