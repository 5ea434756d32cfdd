// ============================================================================
// rtl_silent_tb.sv : bench that finishes without printing a figure
// ============================================================================
`timescale 1ns / 1ps

module tsia_logic_tb;
    initial begin
        #1000;
        $display("bench ran");
        $finish;
    end
endmodule
