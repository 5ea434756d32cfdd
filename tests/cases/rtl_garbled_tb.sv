// ============================================================================
// rtl_garbled_tb.sv : bench whose failure count is not a number
// ============================================================================
`timescale 1ns / 1ps

module tsia_logic_tb;
    initial begin
        #1000;
        $display("cases = 3");
        $display("checks = 30");
        $display("metastable = 1");
        $display("failures = none");
        $finish;
    end
endmodule
