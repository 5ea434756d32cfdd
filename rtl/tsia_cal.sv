// ============================================================================
// tsia_cal.sv : power-up offset calibration SAR for the tsia channel
// ============================================================================
`timescale 1ns / 1ps

// Cycles counted from the reset release, or from the clock edge that samples
// recal high: 32 cycles of wait, six bits in two cycles each (strobe, then
// decide), one end check in two more; done rises on the 46th edge.
//
// End check: the comparator looks once more at the found code with the half
// element turned outward (on below mid-code, off from mid-code up).
// span_err rises with done when the offset lies outside the trim span:
//   code 0,  half on : offset below code 0 by more than half an LSB
//   code 63, half off: offset above code 63's held correction
// The DAC reaches no further than code 63 with half off, so the top half
// LSB of code 63 (residual 0 to +1/2 LSB) also reads as outside the span.
// Offsets near either threshold may read either way (comparator noise).
//
// recal, high at a rising clk edge, restarts the wait and the search from
// mid-code with cal held; done and span_err fall until the new search ends.
// It is sampled as it stands: a source on another clock needs a
// synchroniser first.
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

    localparam logic [5:0] WAIT_CYCLES = 6'd32;
    localparam logic [5:0] MID_CODE    = 6'b100000;
    localparam logic [5:0] END_LOW     = 6'b000000;
    localparam logic [5:0] END_HIGH    = 6'b111111;

    logic [5:0] wait_count;
    logic [5:0] trial;

    // ---- Next state ----
    // Written as expressions rather than nested ifs, so that a register left
    // out of the reset shows as X on an output in simulation instead of
    // silently taking an if's else branch.
    logic       waiting;
    logic       active;
    logic       decide;
    logic       checking;
    logic       finish;
    logic [5:0] kept;
    logic       beyond;

    // The comparator output is ignored until the wait has ended, because the
    // bias and the loops are still settling and cmp_q is meaningless then.
    assign waiting  = wait_count != WAIT_CYCLES;
    assign active   = !waiting && !done;
    assign decide   = active && strobe;
    assign checking = trial == 6'b0;
    assign finish   = decide && checking;
    assign kept     = (trim & ~trial) | (cmp_q ? trial : 6'b0);
    assign beyond   = (trim == END_LOW  && !cmp_q)
                   || (trim == END_HIGH &&  cmp_q);

    // ---- Registers ----
    // recal restarts exactly as a reset does, but synchronously.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= '0;
            trial      <= MID_CODE;
            trim       <= MID_CODE;
            cal        <= 1'b1;
            half       <= 1'b1;
            strobe     <= 1'b0;
            done       <= 1'b0;
            span_err   <= 1'b0;
        end else if (recal) begin
            wait_count <= '0;
            trial      <= MID_CODE;
            trim       <= MID_CODE;
            cal        <= 1'b1;
            half       <= 1'b1;
            strobe     <= 1'b0;
            done       <= 1'b0;
            span_err   <= 1'b0;
        end else begin
            wait_count <= waiting ? wait_count + 6'd1 : wait_count;
            strobe     <= active && !strobe;
            // decide the trial bit, then offer the next one
            trial      <= decide ? trial >> 1 : trial;
            trim       <= decide && !checking ? kept | (trial >> 1) : trim;
            half       <= finish                ? 1'b0
                        : decide && trial[0]    ? !kept[5]
                        :                         half;
            cal        <= cal && !finish;
            done       <= done || finish;
            span_err   <= finish ? beyond : span_err;
        end
    end

endmodule
