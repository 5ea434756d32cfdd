// ============================================================================
// tsia_logic.sv : calibration SAR and converter decimator
// ============================================================================
`timescale 1ns / 1ps

// The modulator's bit enters as bit_in, because bit is a keyword of
// SystemVerilog.
module tsia_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        recal,
    input  logic        cmp_q,
    input  logic [1:0]  osr,
    input  logic        ph1o_n,
    input  logic        bit_in,
    output logic        cal,
    output logic        strobe,
    output logic        half,
    output logic [5:0]  trim,
    output logic        done,
    output logic        span_err,
    output logic        conv,
    output logic        chop,
    output logic        valid,
    output logic        range_err,
    output logic [21:0] result
);

    tsia_cal cal_logic (
        .clk     (clk),
        .rst_n   (rst_n),
        .recal   (recal),
        .cmp_q   (cmp_q),
        .cal     (cal),
        .strobe  (strobe),
        .half    (half),
        .trim    (trim),
        .done    (done),
        .span_err(span_err)
    );

    tsia_dec decimator (
        .clk      (clk),
        .rst_n    (rst_n),
        .recal    (recal),
        .cal      (cal),
        .done     (done),
        .osr      (osr),
        .ph1o_n   (ph1o_n),
        .bit_in   (bit_in),
        .conv     (conv),
        .chop     (chop),
        .valid    (valid),
        .range_err(range_err),
        .result   (result)
    );

endmodule
