// ============================================================================
// tsia_dec.sv : frame timing and decimator of the incremental converter
// ============================================================================
`timescale 1ns / 1ps

// Loop and weights. The modulator's two delaying integrators, coefficients
// 1/2 of full scale, unipolar bit y, input u:
//   v1[n+1] = v1[n] + (u - y[n]) / 2
//   v2[n+1] = v2[n] + (v1[n] - y[n]) / 2
// with v1[0] = v2[0] = y[0] = 0 after conv. Then v1[n] = (n u - Y[n]) / 2,
// Y[n] being the sum of y[0..n-1], and
//   4 v2[N] = sum n=0..N-1 of (n u - Y[n] - 2 y[n])
//           = u N (N - 1) / 2 - sum m=0..N-1 of (N - 1 - m + 2) y[m]
// so that, exactly,
//   u N (N - 1) / 2 = sum m=0..N-1 of (N + 1 - m) y[m] + 4 v2[N].
// result is that sum, mu = result / (N (N - 1) / 2), and 4 v2[N] is the
// quantization residue (|v2[N]| below 0.73 over mu 0.15-0.85).
//
// Frame length, read from osr at the frame's start:
//   osr   0    1    2     3
//   N     160  640  2560  640
//
// Frame start. ph1o_n passes two synchroniser stages and an edge detector,
// which puts the detection of a ph1o rise 2.5 cycles late. The detection
// loads a 40-cycle phase count instead, and the frame starts one outer
// period later: conv rises on the first rising clk edge after a ph1o rise
// (0.45-0.47 us after it, with the rise 30-54 ns after a falling clk edge).
// The first frame starts on the first ph1o rise after done rises. N is a
// multiple of 40, so every later frame starts on the same edge direction,
// back to back.
//
// The bit of cycle m is sampled on the edge that begins cycle m + 1, so the
// last one (weight 2) arrives with the next frame's conv edge; result and
// valid are registered on that edge.
//
// Range. A frame ends with range_err in place of valid when result lies
// outside 0.15-0.85 of N (N - 1) / 2, or when the bit stayed at one level
// for more than RUN_LIMIT samples. A bit-true model of the loop over mu
// 0.15-0.85 in steps of 5e-5 gives runs of at most 11 at N = 160 and 12 at
// 640 and 2560 (at mu 0.152 and its mirror); the limit of 16 leaves four.
// A loop that leaves its range still runs to the frame's end, so that the
// next frame keeps its edge.
module tsia_dec (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        recal,
    input  logic        cal,
    input  logic        done,
    input  logic [1:0]  osr,
    input  logic        ph1o_n,
    input  logic        bit_in,
    output logic        conv,
    output logic        chop,
    output logic        valid,
    output logic        range_err,
    output logic [21:0] result
);

    localparam int          RUN_LIMIT    = 16;
    localparam logic [5:0]  OUTER_CYCLES = 6'd40;
    localparam logic [5:0]  OUTER_LOAD   = 6'd2;    // phase of the detection

    // ---- Outer phase ----
    logic       ph1o_sync1;
    logic       ph1o_sync2;
    logic       ph1o_seen;
    logic [5:0] outer;
    logic       locked;
    logic       ph1o_rose;
    logic       outer_edge_next;

    assign ph1o_rose       = ph1o_seen && !ph1o_sync2;
    assign outer_edge_next = locked && outer == OUTER_CYCLES - 6'd1;

    // ---- Frame size by osr ----
    function automatic logic [11:0] frame_cycles(input logic [1:0] code);
        case (code)
            2'd0:    frame_cycles = 12'd160;
            2'd2:    frame_cycles = 12'd2560;
            default: frame_cycles = 12'd640;
        endcase
    endfunction

    // Chopping quarters 0 1 1 0: high in cycles N/4 to 3N/4 - 1, which
    // carry the weights 3N/4 + 1 down to N/4 + 2.
    function automatic logic chop_at(input logic [1:0] code, input logic [11:0] weight_of);
        case (code)
            2'd0:    chop_at = weight_of >= 12'd42  && weight_of <= 12'd121;
            2'd2:    chop_at = weight_of >= 12'd642 && weight_of <= 12'd1921;
            default: chop_at = weight_of >= 12'd162 && weight_of <= 12'd481;
        endcase
    endfunction

    // 0.15 and 0.85 of N (N - 1) / 2
    function automatic logic in_range(input logic [1:0] code, input logic [21:0] sum_of);
        case (code)
            2'd0:    in_range = sum_of >= 22'd1908   && sum_of <= 22'd10812;
            2'd2:    in_range = sum_of >= 22'd491328 && sum_of <= 22'd2784192;
            default: in_range = sum_of >= 22'd30672  && sum_of <= 22'd173808;
        endcase
    endfunction

    // ---- Frame state ----
    logic        frame;
    logic [1:0]  size;
    logic [11:0] weight;       // N + 1 - m in cycle m
    logic [21:0] acc;
    logic        bit_last;
    logic [4:0]  run;
    logic        stuck;

    logic        enabled;
    logic        clear;
    logic        last;
    logic        start;
    logic        ends;
    logic [21:0] sum;
    logic [4:0]  run_next;
    logic        stuck_next;
    logic        good;
    logic [11:0] weight_next;

    // recal ends a frame on the edge that samples it, as in tsia_cal
    assign enabled     = done && !cal;
    assign clear       = recal || !enabled;
    assign last        = frame && weight == 12'd2;
    assign ends        = last && enabled;
    assign start       = enabled && outer_edge_next && (!frame || last);
    assign sum         = acc + (bit_in ? {10'd0, weight} : 22'd0);
    assign run_next    = conv || bit_in != bit_last ? 5'd1
                       : run == 5'(RUN_LIMIT + 1)   ? run
                       :                              run + 5'd1;
    assign stuck_next  = !conv && stuck || run_next > 5'(RUN_LIMIT);
    assign good        = !stuck_next && in_range(size, sum);
    assign weight_next = start ? frame_cycles(osr) + 12'd1 : weight - 12'd1;

    // ---- Registers ----
    // Next states as expressions, so that a register left out of the reset
    // shows as X on an output (notes/logic-reset-x-hidden.md).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph1o_sync1 <= 1'b0;
            ph1o_sync2 <= 1'b0;
            ph1o_seen  <= 1'b0;
            outer      <= '0;
            locked     <= 1'b0;
            frame      <= 1'b0;
            size       <= '0;
            weight     <= '0;
            acc        <= '0;
            bit_last   <= 1'b0;
            run        <= '0;
            stuck      <= 1'b0;
            conv       <= 1'b0;
            chop       <= 1'b0;
            valid      <= 1'b0;
            range_err  <= 1'b0;
            result     <= '0;
        end else begin
            ph1o_sync1 <= ph1o_n;
            ph1o_sync2 <= ph1o_sync1;
            ph1o_seen  <= ph1o_sync2;
            outer      <= ph1o_rose                        ? OUTER_LOAD
                        : outer == OUTER_CYCLES - 6'd1     ? 6'd0
                        :                                    outer + 6'd1;
            locked     <= locked || ph1o_rose;

            frame      <= !clear && (start || frame && !last);
            conv       <= !clear && start;
            chop       <= !clear && !start && frame && !last && chop_at(size, weight_next);
            valid      <= !clear && ends && good;
            range_err  <= !clear && ends && !good;
            result     <= !clear && ends && good ? sum : result;

            size       <= start ? osr : size;
            weight     <= start || frame ? weight_next : weight;
            acc        <= start ? 22'd0 : frame ? sum : acc;
            bit_last   <= bit_in;
            run        <= frame ? run_next : run;
            stuck      <= frame ? stuck_next : stuck;
        end
    end

endmodule
