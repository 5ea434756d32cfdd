// ============================================================================
// tsia_logic_cosim.sv : tsia_logic with vector ports for d_cosim
// ============================================================================
`timescale 1ns / 1ps

// din         = {clk, rst_n, recal, cmp_q, osr[1:0], ph1o_n, bit_in}
// dout        = {cal, strobe, half, trim[5:0], done, span_err,
//                conv, chop, valid, range_err}
// dout_result = result[21:0]
// Icarus's d_cosim shim keeps one 32-bit word a port and hangs on a wider
// one, so result has its own output port. The ports follow each other in
// the bracketed node list as declared, each MSB first.
module tsia_logic_cosim (
    input  logic [7:0]  din,
    output logic [14:0] dout,
    output logic [21:0] dout_result
);

    logic        cal;
    logic        strobe;
    logic        half;
    logic [5:0]  trim;
    logic        done;
    logic        span_err;
    logic        conv;
    logic        chop;
    logic        valid;
    logic        range_err;

    tsia_logic logic_top (
        .clk      (din[7]),
        .rst_n    (din[6]),
        .recal    (din[5]),
        .cmp_q    (din[4]),
        .osr      (din[3:2]),
        .ph1o_n   (din[1]),
        .bit_in   (din[0]),
        .cal      (cal),
        .strobe   (strobe),
        .half     (half),
        .trim     (trim),
        .done     (done),
        .span_err (span_err),
        .conv     (conv),
        .chop     (chop),
        .valid    (valid),
        .range_err(range_err),
        .result   (dout_result)
    );

    assign dout = {cal, strobe, half, trim, done, span_err,
                   conv, chop, valid, range_err};

endmodule
