// ============================================================================
// rtl_mid_code.sv : stand-in logic that never leaves mid-code
// ============================================================================
`timescale 1ns / 1ps

// Timing of tsia_cal (wait, seven strobes, done on the 46th edge), but trim
// stays at 32 whatever cmp_q says. The bench must count failures.
module tsia_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       recal,
    input  logic       cmp_q,
    output logic       cal,
    output logic       strobe,
    output logic       half,
    output logic [5:0] trim,
    output logic       done,
    output logic       span_err
);

    logic [5:0] cycle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= '0;
        else if (recal)
            cycle <= '0;
        else if (cycle != 6'd46)
            cycle <= cycle + 6'd1;
    end

    assign trim     = 6'd32;
    assign strobe   = cycle >= 6'd33 && cycle <= 6'd45 && cycle[0];
    assign half     = !done;
    assign done     = cycle == 6'd46;
    assign cal      = !done;
    assign span_err = 1'b0;

endmodule
