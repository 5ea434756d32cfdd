// ============================================================================
// tsia_cal_tb.sv : self-checking bench of tsia_cal around a channel model
// ============================================================================
`timescale 1ns / 1ps

// The held channel and the comparator are modelled in LSB of the trim at the
// channel input. With the choppers held, the comparator sees
//   gain * (offset - lsb * (code - 31.5 - (half ? 0.25 : -0.25))) + comp_offset
// (the half unit steers into xn when half is high, raising the output), so
// an effective offset x = (offset + comp_offset / gain) / lsb + 31.25 gives
//   half on : cmp_q = x > code - 1/2      half off: cmp_q = x > code
// and the nearest code c has x in (c - 1/2, c + 1/2]. Inside |input| < window
// at the comparator the decision is a coin toss (fixed seed).
//
// Cycle n counts clock edges from the release of rst_n (n = 1 is the first
// edge) or from the edge that samples recal high (n = 0). Outputs are read at
// the middle of each cycle.
module tsia_cal_tb;

    parameter int CYCLE_LIMIT = 200000;
    parameter int SEED        = 20261224;

    // ---- Timing of the logic, in cycles ----
    localparam int FIRST_STROBE = 33;
    localparam int LAST_DECIDE  = 44;      // sixth bit kept
    localparam int CHECK_STROBE = 45;      // end check
    localparam int DONE_CYCLE   = 46;
    localparam int HOLD_CYCLES  = 8;       // watched after done
    localparam int END_CYCLE    = DONE_CYCLE + HOLD_CYCLES;

    // ---- Model limits ----
    localparam real WINDOW_MV   = 0.12;    // metastable, at the comparator
    localparam real NUDGE_LSB   = 0.05;    // "a little" off a boundary

    localparam int START_RESET  = 0;
    localparam int START_RECAL  = 1;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       recal = 1'b0;
    logic       cmp_q = 1'b0;
    logic       cal;
    logic       strobe;
    logic       half;
    logic [5:0] trim;
    logic       done;
    logic       span_err;

    tsia_cal dut (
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

    always #500 clk = ~clk;    // 1 MHz

    // ---- Counters ----
    int    seed        = SEED;
    int    failures    = 0;
    int    checks      = 0;
    int    cases       = 0;
    int    metastable  = 0;
    int    cycles      = 0;
    string label       = "start";

    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "cycle limit %0d reached", CYCLE_LIMIT);
    end

    function automatic real uniform();
        uniform = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    endfunction

    function automatic real between(input real low, input real high);
        between = low + (high - low) * uniform();
    endfunction

    task automatic check(input logic ok, input string what, input int n);
        checks = checks + 1;
        if (ok !== 1'b1) begin
            failures = failures + 1;
            if (failures <= 40)
                $display("FAIL %s, cycle %0d: %s (cal %b strobe %b half %b trim %0d done %b span_err %b)",
                         label, n, what, cal, strobe, half, trim, done, span_err);
        end
    endtask

    // ---- Held channel and comparator ----
    real gain        = 20.0;
    real lsb_mv      = 0.565;
    real offset_mv   = 0.0;
    real comp_mv     = 0.0;
    bit  garbage     = 1'b1;        // cmp_q toggles until the first strobe
    int  decisions   = 0;
    logic decided [0:7];            // cmp_q after each strobe of a search

    function automatic real comparator_mv(input logic [5:0] code, input logic half_on);
        real step;
        step = code - 31.5 - (half_on ? 0.25 : -0.25);
        comparator_mv = gain * (offset_mv - lsb_mv * step) + comp_mv;
    endfunction

    always @(posedge strobe) begin
        real v;
        garbage = 1'b0;
        #8;                          // decision time
        v = comparator_mv(trim, half);
        if (v < WINDOW_MV && v > -WINDOW_MV) begin
            cmp_q = $random(seed) & 1;
            metastable = metastable + 1;
        end else begin
            cmp_q = v > 0.0;
        end
        if (decisions < 8)
            decided[decisions] = cmp_q;
        decisions = decisions + 1;
    end

    // Garbage: random toggles 1-300 ns apart, anywhere in the cycle.
    always begin
        #(1 + ({$random(seed)} % 300));
        if (garbage)
            cmp_q = $random(seed) & 1;
    end

    // ---- Case set-up: effective offset x in LSB ----
    real x;            // effective offset, LSB
    real window_lsb;   // metastable window referred to x

    task automatic set_offset(input real x_lsb);
        gain       = between(18.84, 21.1);
        lsb_mv     = between(0.54, 0.59);
        comp_mv    = between(-2.4, 2.4);
        offset_mv  = (x_lsb - 31.25) * lsb_mv - comp_mv / gain;
        x          = x_lsb;
        window_lsb = WINDOW_MV / (gain * lsb_mv);
    endtask

    function automatic int nearest(input real x_lsb);
        int c;
        c = $rtoi(x_lsb + 0.5);              // truncates toward zero
        if (x_lsb + 0.5 > 0.0 && c == x_lsb + 0.5) c = c - 1;   // (c-1/2, c+1/2]
        if (x_lsb + 0.5 <= 0.0) c = 0;
        if (c > 63) c = 63;
        nearest = c;
    endfunction

    // Code allowed: the nearest, or its neighbour across a boundary closer
    // than the window.
    function automatic logic code_ok(input logic [5:0] code);
        real boundary;
        int  c;
        c = nearest(x);
        code_ok = code == c;
        for (int k = 0; k < 63; k++) begin
            boundary = k + 0.5;
            if (x - boundary < window_lsb && boundary - x < window_lsb
                && (code == k || code == k + 1))
                code_ok = 1'b1;
        end
    endfunction

    // span_err: set below -1/2 and above 63, free inside a window of either.
    function automatic logic span_ok(input logic flag);
        logic expect_flag;
        expect_flag = x <= -0.5 || x > 63.0;
        span_ok = flag == expect_flag;
        if ((x + 0.5 < window_lsb && -0.5 - x < window_lsb)
            || (x - 63.0 < window_lsb && 63.0 - x < window_lsb))
            span_ok = 1'b1;
    endfunction

    // ---- Expected outputs in cycle n ----
    logic [5:0] last_trim;

    task automatic check_cycle(input int n);
        logic strobe_expect;
        int   bit_index;
        strobe_expect = n >= FIRST_STROBE && n <= CHECK_STROBE && n % 2 == 1;
        check(cal      === (n < DONE_CYCLE),  "cal",    n);
        check(done     === (n >= DONE_CYCLE), "done",   n);
        check(strobe   === strobe_expect,     "strobe", n);
        if (n < LAST_DECIDE)
            check(half === 1'b1, "half during the search", n);
        else if (n < DONE_CYCLE)
            check(half === !trim[5], "half outward at the end check", n);
        else
            check(half === 1'b0, "half off after done", n);
        if (n < DONE_CYCLE)
            check(span_err === 1'b0, "span_err before done", n);

        // trim: mid-code in the wait, then one bit per decision
        if (n < FIRST_STROBE + 1) begin
            check(trim === 6'd32, "trim mid-code in the wait", n);
        end else if (n <= LAST_DECIDE + 1) begin
            bit_index = 5 - (n - FIRST_STROBE - 1) / 2;   // bit last decided
            if (n % 2 == 0 || n == LAST_DECIDE + 1)
                check(trim[bit_index] === decided[(n - FIRST_STROBE - 1) / 2],
                      "trial bit kept on the comparator's level", n);
            if (bit_index > 0)
                check((trim & ((6'd1 << bit_index) - 6'd1)) === (6'd1 << (bit_index - 1)),
                      "next trial bit offered, lower bits clear", n);
        end else begin
            check(trim === last_trim, "trim held after the search", n);
        end
        if (n % 2 == 1 && n > FIRST_STROBE && n <= LAST_DECIDE + 1)
            check(trim === last_trim, "trim moves only on a decision", n);
        last_trim = trim;

        if (n == DONE_CYCLE) begin
            check(code_ok(trim), $sformatf("code for x = %.3f LSB", x), n);
            check(span_ok(span_err), $sformatf("span_err for x = %.3f LSB", x), n);
        end
        if (n == DONE_CYCLE + 1)
            garbage = 1'b1;              // cmp_q is ignored after done too
    endtask

    task automatic check_reset_state(input string what);
        check(cal === 1'b1 && strobe === 1'b0 && half === 1'b1 && trim === 6'd32
              && done === 1'b0 && span_err === 1'b0, what, 0);
    endtask

    // ---- Starts ----
    // Both begin at the middle of a cycle (clk high) and leave n = 0 read.
    task automatic start(input int kind);
        decisions = 0;
        garbage   = 1'b1;
        if (kind == START_RESET) begin
            #(100 + {$random(seed)} % 300);
            rst_n = 1'b0;
            #1;
            check_reset_state("outputs at once on rst_n low");
            recal = $random(seed) & 1;
            repeat (2) @(posedge clk);
            #(10 + {$random(seed)} % 400);
            recal = 1'b0;
            rst_n = 1'b1;
            @(negedge clk);
            #250;
            check_reset_state("outputs after reset");
        end else begin
            #250;
            recal = 1'b1;
            @(posedge clk);
            #250;
            check_reset_state("outputs after the recal edge");
            #250;
            recal = 1'b0;
        end
        // the first edge after release (or after recal falls) is cycle 1
        @(posedge clk);
        #250;
        check_cycle(1);
    endtask

    // Run cycles first..last of a search, read at mid-cycle.
    task automatic run_cycles(input int first, input int last);
        for (int n = first; n <= last; n++) begin
            @(posedge clk);
            #250;
            check_cycle(n);
        end
    endtask

    // One whole calibration at effective offset x_lsb.
    task automatic calibrate(input string name, input real x_lsb, input int kind);
        label = name;
        cases = cases + 1;
        set_offset(x_lsb);
        start(kind);
        run_cycles(2, END_CYCLE);
    endtask

    // A calibration cut off after cycle stop by the next start.
    task automatic partial(input string name, input real x_lsb, input int kind,
                           input int stop);
        label = name;
        set_offset(x_lsb);
        start(kind);
        run_cycles(2, stop);
    endtask

    // ---- Case lists ----
    localparam int OUTSIDE = 8;
    localparam int INSIDE  = 6;
    localparam int STOPS   = 9;

    function automatic real outside_at(input int i);
        case (i)
            0: outside_at = -0.6;   1: outside_at = -1.0;
            2: outside_at = -3.0;   3: outside_at = -25.0;
            4: outside_at = 63.2;   5: outside_at = 63.6;
            6: outside_at = 64.0;   default: outside_at = 100.0;
        endcase
    endfunction

    function automatic real inside_at(input int i);
        case (i)
            0: inside_at = -0.4;    1: inside_at = -0.2;
            2: inside_at = 0.3;     3: inside_at = 62.6;
            4: inside_at = 62.8;    default: inside_at = 62.9;
        endcase
    endfunction

    // recal is sampled (or rst_n falls) in the cycle after each of these
    function automatic int stop_at(input int i);
        case (i)
            0: stop_at = 10;   1: stop_at = 32;   2: stop_at = 33;
            3: stop_at = 34;   4: stop_at = 39;   5: stop_at = 44;
            6: stop_at = 45;   7: stop_at = 46;   default: stop_at = 52;
        endcase
    endfunction

    // ---- Cases ----
    initial begin
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #250;

        // Offsets across the span in fine steps
        for (int i = 0; -0.45 + 0.137 * i <= 63.0; i++)
            calibrate($sformatf("sweep %.3f", -0.45 + 0.137 * i), -0.45 + 0.137 * i,
                      i % 5 == 0 ? START_RESET : START_RECAL);

        // k + 1/2 plus and minus a little, both neighbours of every boundary
        for (int k = -1; k <= 63; k++) begin
            calibrate($sformatf("boundary %0d.5 +", k), k + 0.5 + NUDGE_LSB, START_RECAL);
            calibrate($sformatf("boundary %0d.5 -", k), k + 0.5 - NUDGE_LSB, START_RECAL);
        end
        // top threshold of the span (code 63 with half off)
        calibrate("top threshold +", 63.0 + NUDGE_LSB, START_RECAL);
        calibrate("top threshold -", 63.0 - NUDGE_LSB, START_RECAL);

        // On a boundary: metastable decisions, either neighbour allowed
        for (int k = 0; k <= 62; k += 7)
            for (int r = 0; r < 4; r++)
                calibrate($sformatf("on boundary %0d.5", k), k + 0.5, START_RECAL);
        for (int r = 0; r < 4; r++) begin
            calibrate("on the bottom threshold", -0.5, START_RECAL);
            calibrate("on the top threshold", 63.0, START_RECAL);
        end

        // Outside the span: end code and span_err
        for (int i = 0; i < OUTSIDE; i++)
            calibrate($sformatf("outside %.2f", outside_at(i)), outside_at(i), START_RECAL);
        // Just inside the ends: span_err clear
        for (int i = 0; i < INSIDE; i++)
            calibrate($sformatf("inside %.2f", inside_at(i)), inside_at(i), START_RECAL);

        // Reset in the wait, in the search, at the end check, after done
        for (int i = 0; i < STOPS; i++) begin
            partial($sformatf("cut by reset at cycle %0d", stop_at(i)), 40.2, START_RESET, stop_at(i));
            calibrate($sformatf("after reset at cycle %0d", stop_at(i)), 9.3, START_RESET);
        end

        // recal in the wait, in the search, at the end check, on done, after
        for (int i = 0; i < STOPS; i++) begin
            partial($sformatf("cut by recal at cycle %0d", stop_at(i)), 12.7, START_RESET, stop_at(i));
            calibrate($sformatf("after recal at cycle %0d", stop_at(i)), 50.1, START_RECAL);
        end

        // recal held for three edges: the search starts from the last one
        label = "recal held";
        cases = cases + 1;
        set_offset(27.8);
        #250;
        recal = 1'b1;
        repeat (3) @(posedge clk);
        #250;
        check_reset_state("outputs while recal is held");
        decisions = 0;
        garbage   = 1'b1;
        #250;
        recal = 1'b0;
        run_cycles(1, END_CYCLE);

        // recal high between two edges only: ignored (synchronous)
        label = "recal between edges";
        cases = cases + 1;
        set_offset(44.4);
        start(START_RESET);
        for (int n = 2; n <= END_CYCLE; n++) begin
            @(posedge clk);
            #250;
            check_cycle(n);
            if (n == 20 || n == 37 || n == 50) begin
                #300;
                recal = 1'b1;
                #300;
                recal = 1'b0;
            end
        end

        label = "model";
        check(metastable > 0, "no decision was taken at random", 0);

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("metastable = %0d", metastable);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
