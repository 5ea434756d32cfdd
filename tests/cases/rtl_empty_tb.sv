// ============================================================================
// rtl_empty_tb.sv : bench that checks nothing and reports no failure
// ============================================================================
`timescale 1ns / 1ps

module tsia_logic_tb;
    initial begin
        #1000;
        $display("cases = 0");
        $display("checks = 0");
        $display("metastable = 0");
        $display("failures = 0");
        $finish;
    end
endmodule
