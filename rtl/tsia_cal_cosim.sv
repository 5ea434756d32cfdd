// ============================================================================
// tsia_cal_cosim.sv : tsia_cal with vector ports for d_cosim
// ============================================================================
`timescale 1ns / 1ps

// din  = {clk, rst_n, cmp_q}
// dout = {cal, strobe, half, trim[5:0], done}
module tsia_cal_cosim (
    input  logic [2:0] din,
    output logic [9:0] dout
);

    logic       cal;
    logic       strobe;
    logic       half;
    logic [5:0] trim;
    logic       done;

    tsia_cal cal_logic (
        .clk   (din[2]),
        .rst_n (din[1]),
        .cmp_q (din[0]),
        .cal   (cal),
        .strobe(strobe),
        .half  (half),
        .trim  (trim),
        .done  (done)
    );

    assign dout = {cal, strobe, half, trim, done};

endmodule
