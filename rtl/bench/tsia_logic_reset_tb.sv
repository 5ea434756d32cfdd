// ============================================================================
// tsia_logic_reset_tb.sv : unknown outputs of tsia_logic after reset
// ============================================================================
`timescale 1ns / 1ps

// Every input is driven unknown and random before and during reset, then
// rst_n rises with sane inputs and every output bit is read in every cycle
// up to a few cycles past done. A bit read X or Z in any of these cycles
// counts once. A register left out of the reset stays unknown from
// power-up and, as the logic keeps X through its next-state expressions,
// shows on an output. The watch runs past done, the first frame at
// N = 160 and its valid. Two rounds: from power-up, and from a reset in the
// middle of a search.
module tsia_logic_reset_tb;

    parameter int CYCLE_LIMIT = 4000;
    parameter int SEED        = 20261225;

    localparam int WATCHED = 300;      // cycles read after each release
    localparam int OUTER   = 40;

    logic       clk;
    logic       rst_n;
    logic       recal;
    logic       cmp_q;
    logic       cal;
    logic       strobe;
    logic       half;
    logic [5:0] trim;
    logic       done;
    logic       span_err;
    logic [1:0] osr;
    logic       ph1o_n;
    logic       bit_in;
    logic       conv;
    logic       chop;
    logic       valid;
    logic       range_err;
    logic [21:0] result;

    tsia_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .recal    (recal),
        .cmp_q    (cmp_q),
        .osr      (osr),
        .ph1o_n   (ph1o_n),
        .bit_in   (bit_in),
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
        .result   (result)
    );

    int   seed    = SEED;
    int   cycles  = 0;
    int   samples = 0;
    int   unknown = 0;
    logic [36:0] seen_unknown;
    int   valids  = 0;

    // ---- Cycle limit ----
    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "cycle limit %0d reached", CYCLE_LIMIT);
    end

    function automatic logic wild();
        case ({$random(seed)} % 4)
            0:       wild = 1'b0;
            1:       wild = 1'b1;
            2:       wild = 1'bx;
            default: wild = 1'bz;
        endcase
    endfunction

    // Unknown and random inputs for a number of steps of 1-200 ns. Before
    // the reset, rst_n is never 0 and recal never 1: either would set the
    // registers before the reset under test and hide one it leaves out.
    task automatic scramble(input int steps, input logic in_reset);
        for (int i = 0; i < steps; i++) begin
            clk    = wild();
            cmp_q  = wild();
            recal  = wild();
            osr    = {wild(), wild()};
            ph1o_n = wild();
            bit_in = wild();
            if (!in_reset && recal === 1'b1)
                recal = 1'bx;
            if (!in_reset) begin
                rst_n = wild();
                if (rst_n === 1'b0)
                    rst_n = 1'bx;
            end
            #(1 + {$random(seed)} % 200);
        end
    endtask

    // Read all outputs; an X or Z bit is remembered for the round.
    task automatic read_outputs();
        logic [36:0] word;
        word = {cal, strobe, half, trim, done, span_err,
                conv, chop, valid, range_err, result};
        samples = samples + 1;
        valids  = valids + (valid === 1'b1);
        for (int b = 0; b < 37; b++)
            if (word[b] !== 1'b0 && word[b] !== 1'b1)
                seen_unknown[b] = 1'b1;
    endtask

    task automatic round(input string name);
        int flagged;
        seen_unknown = '0;
        // reset under unknown inputs, outputs read while it is held
        rst_n = 1'b0;
        #(1 + {$random(seed)} % 200);
        scramble(20, 1'b1);
        read_outputs();
        // sane inputs, release in the middle of a low clock; ph1o rises
        // 40 ns after a falling edge every 40 cycles, and the bit alternates
        // so that the frame is valid
        clk    = 1'b0;
        recal  = 1'b0;
        cmp_q  = 1'b0;
        osr    = 2'd0;
        ph1o_n = 1'b1;
        bit_in = 1'b0;
        #500;
        read_outputs();
        rst_n = 1'b1;
        for (int n = 1; n <= WATCHED; n++) begin
            #460 clk = 1'b1;
            #5   bit_in = n % 2;
            #245 read_outputs();
            #250 clk = 1'b0;
            cmp_q = $random(seed) & 1;
            #40  ph1o_n = n % OUTER >= OUTER / 2;
        end
        flagged = 0;
        for (int b = 0; b < 37; b++)
            flagged += seen_unknown[b];
        if (flagged != 0)
            $display("%s: unknown output bits %b (cal strobe half trim[5:0] done span_err conv chop valid range_err result[21:0])",
                     name, seen_unknown);
        unknown = unknown + flagged;
    endtask

    initial begin
        // power-up: everything unknown, then wild
        {clk, rst_n, recal, cmp_q, osr, ph1o_n, bit_in} = 8'bxxxxxxxx;
        #300;
        scramble(30, 1'b0);
        round("from power-up");

        // the second round cuts a search: recal, run into it, reset
        recal = 1'b1;
        #500 clk = 1'b1;
        #500 clk = 1'b0;
        recal = 1'b0;
        for (int n = 0; n < 38; n++) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
        end
        scramble(30, 1'b0);
        round("from a search");

        // A clean watch that never reached a valid frame proves nothing
        // about result.
        if (unknown == 0 && valids < 2)
            $fatal(1, "only %0d valid frames in the watch", valids);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
