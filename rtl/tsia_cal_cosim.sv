// ============================================================================
// tsia_cal_cosim.sv : tsia_cal with vector ports for d_cosim
// ============================================================================
`timescale 1ns / 1ps

// din  = {clk, rst_n, recal, cmp_q}
// dout = {cal, strobe, half, trim[5:0], done, span_err}
module tsia_cal_cosim (
    input  logic [3:0]  din,
    output logic [10:0] dout
);

    logic       cal;
    logic       strobe;
    logic       half;
    logic [5:0] trim;
    logic       done;
    logic       span_err;

    tsia_cal cal_logic (
        .clk     (din[3]),
        .rst_n   (din[2]),
        .recal   (din[1]),
        .cmp_q   (din[0]),
        .cal     (cal),
        .strobe  (strobe),
        .half    (half),
        .trim    (trim),
        .done    (done),
        .span_err(span_err)
    );

    assign dout = {cal, strobe, half, trim, done, span_err};

endmodule
