// ============================================================================
// tsia_logic_tb.sv : self-checking bench of tsia_logic with loop models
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
//
// The decimator is checked in every cycle of the run against a cycle model
// of its own (frames on ph1o rises, weights N + 1 - m by multiplication),
// and every valid result against the integer identity of the loop. The
// modulator is modelled bit-true with mu = p/q and the states scaled by 4q,
// V1 = 4q v1 and V2 = 4q v2, so that the identity reads
//   q result + V2[N] = p N (N - 1) / 2
// for whatever bit string is fed, the loop's own or an arbitrary one.
module tsia_logic_tb;

    parameter int CYCLE_LIMIT = 400000;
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
    logic [1:0] osr    = 2'd0;
    logic       ph1o_n = 1'b1;
    logic       bit_in = 1'b0;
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

    always #500 clk = ~clk;    // 1 MHz

    // ---- Counters ----
    int    seed        = SEED;
    int    failures    = 0;
    int    checks      = 0;
    int    cases       = 0;
    int    metastable  = 0;
    int    cycles      = 0;
    string label       = "start";

    // ---- Quick mode ----
    // +quick=cal or +quick=dec runs a subset for the slip tests: the
    // calibration cases in coarser steps across the span, or the decimator's
    // at N = 160 but for those only a longer frame shows (osr 3, the low
    // flag at 640, the high limit at 2560). It stops at QUICK_FAILURES: a
    // slip needs one failed check, the known-bad logic more than 100. The
    // signed-off run takes every case to the end.
    localparam int QUICK_FAILURES = 101;
    bit    quick    = 1'b0;
    string part     = "";
    bit    reported = 1'b0;

    task automatic report();
        if (!reported) begin
            reported = 1'b1;
            $display("cases = %0d", cases);
            $display("checks = %0d", checks);
            $display("metastable = %0d", metastable);
            $display("failures = %0d", failures);
            $finish;
        end
    endtask

    task automatic fail_limit();
        if (quick && failures >= QUICK_FAILURES && !reported) begin
            $display("quick: stopped at %0d failures", failures);
            report();
        end
    endtask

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
            fail_limit();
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
        check(conv === 1'b0 && chop === 1'b0 && valid === 1'b0 && range_err === 1'b0,
              {what, ", decimator"}, 0);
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

    // ========================================================================
    // Decimator
    // ========================================================================
    localparam int RUN_LIMIT   = 16;       // longest run of one bit level kept
    localparam int OUTER       = 40;       // cycles of one outer period

    localparam int BIT_LOOP    = 0;        // the modulator's own bit
    localparam int BIT_RANDOM  = 1;        // random, runs of at most 6
    localparam int BIT_STUCK   = 2;
    localparam int BIT_PATTERN = 3;        // from pattern[]

    function automatic int frame_length(input logic [1:0] code);
        case (code)
            2'd0:    frame_length = 160;
            2'd1:    frame_length = 640;
            2'd2:    frame_length = 2560;
            default: frame_length = 640;
        endcase
    endfunction

    task automatic check_dec(input logic ok, input string what);
        checks = checks + 1;
        if (ok !== 1'b1) begin
            failures = failures + 1;
            if (failures <= 40)
                $display("FAIL %s, cycle %0d: %s (conv %b chop %b valid %b range_err %b result %0d)",
                         label, cycles, what, conv, chop, valid, range_err, result);
            fail_limit();
        end
    endtask

    // ---- Outer chopper ----
    // ph1o rises 30-54 ns after a falling clk edge every 40 cycles; ph1o_n
    // is its inverse.
    int  outer_step = 0;
    int  rise_cycle = -100;
    real rise_time  = 0.0;

    always @(negedge clk) begin
        outer_step = outer_step == OUTER - 1 ? 0 : outer_step + 1;
        if (outer_step == 0 || outer_step == OUTER / 2) begin
            #(30 + {$random(seed)} % 25);
            ph1o_n = outer_step != 0;
            if (outer_step == 0) begin
                rise_cycle = cycles;
                rise_time  = $realtime;
            end
        end
    end

    // ---- Cycle model of the decimator ----
    // Updated on every rising edge from the inputs as they stand there.
    int          rises_seen = 0;
    logic        ref_frame  = 1'b0;
    int          ref_m      = 0;
    int          ref_n      = 0;
    longint      ref_acc    = 0;
    int          ref_run    = 0;
    logic        ref_last   = 1'b0;
    logic        ref_stuck  = 1'b0;
    logic        ref_conv   = 1'b0;
    logic        ref_chop   = 1'b0;
    logic        ref_valid  = 1'b0;
    logic        ref_range  = 1'b0;
    longint      ref_result = 0;

    task automatic ref_clear();
        ref_frame = 1'b0;
        ref_conv  = 1'b0;
        ref_chop  = 1'b0;
        ref_valid = 1'b0;
        ref_range = 1'b0;
    endtask

    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "cycle limit %0d reached", CYCLE_LIMIT);
    end

    // The cycle count above has moved on before this block reads it: it
    // waits for the edge's active events to settle.
    always @(posedge clk or negedge rst_n) begin
        #0;
        if (!rst_n) begin
            ref_clear();
            ref_result = 0;
            rises_seen = 0;
        end else begin
            logic sample;
            logic enabled;
            logic start;
            sample  = bit_in;
            enabled = done && !cal;
            if (rise_cycle == cycles - 1)
                rises_seen = rises_seen + 1;
            if (recal || !enabled) begin
                ref_clear();
            end else begin
                ref_valid = 1'b0;
                ref_range = 1'b0;
                if (ref_frame) begin
                    ref_acc  = ref_acc + (ref_n + 1 - ref_m) * sample;
                    ref_run  = ref_m == 0 || sample != ref_last ? 1 : ref_run + 1;
                    ref_last = sample;
                    if (ref_run > RUN_LIMIT)
                        ref_stuck = 1'b1;
                    if (ref_m == ref_n - 1) begin
                        // 0.15 to 0.85 of N (N - 1) / 2
                        ref_valid = !ref_stuck && 40 * ref_acc >= 3 * ref_n * (ref_n - 1)
                                    && 40 * ref_acc <= 17 * ref_n * (ref_n - 1);
                        ref_range = !ref_valid;
                        if (ref_valid)
                            ref_result = ref_acc;
                        ref_frame = 1'b0;
                    end else begin
                        ref_m = ref_m + 1;
                    end
                end
                start = rise_cycle == cycles - 1 && rises_seen >= 2 && !ref_frame;
                if (start) begin
                    ref_frame = 1'b1;
                    ref_m     = 0;
                    ref_n     = frame_length(osr);
                    ref_acc   = 0;
                    ref_stuck = 1'b0;
                end
                ref_conv = start;
                ref_chop = ref_frame && ref_m >= ref_n / 4 && ref_m < 3 * ref_n / 4;
            end
        end
    end

    // ---- Modulator ----
    // Bit-true loop, stepped a few ns after each rising edge; conv clears
    // both integrators and the bit. Mode, mu and the frame size are taken
    // at conv and kept for the frame.
    int          next_mode  = BIT_LOOP;
    longint      next_p     = 1;
    longint      next_q     = 2;
    int          stuck_level = 1;
    logic        pattern [0:2559];

    int          mode       = BIT_LOOP;
    longint      p          = 1;
    longint      q          = 2;
    longint      v1         = 0;
    longint      v2         = 0;
    logic        y          = 1'b0;
    int          n          = 0;
    int          model_n    = 160;
    int          random_run = 0;
    int          frames     = 0;        // conv seen since the start

    // the last frame that reached its N-th cycle
    int          end_cycle  = -1;
    int          end_frame  = -1;
    longint      end_v2     = 0;
    longint      end_p      = 0;
    longint      end_q      = 1;
    int          end_n      = 0;

    // The bit enters as a signed number: an unsigned operand would turn
    // v1 / 2 into an unsigned division.
    always @(posedge clk) begin
        longint v1_next;
        longint level;
        #3;
        level   = y;
        v1_next = v1 + 2 * (p - q * level);
        v2      = v2 + v1 / 2 - 2 * q * level;
        v1      = v1_next;
        n       = n + 1;
        if (n == model_n) begin
            end_cycle = cycles;
            end_frame = frames;
            end_v2    = v2;
            end_p     = p;
            end_q     = q;
            end_n     = model_n;
        end
        if (conv === 1'b1) begin
            frames     = frames + 1;
            mode       = next_mode;
            p          = next_p;
            q          = next_q;
            model_n    = frame_length(osr);
            v1         = 0;
            v2         = 0;
            n          = 0;
            y          = 1'b0;
            random_run = 1;
        end else begin
            case (mode)
                BIT_LOOP:   y = v2 > 0;
                BIT_STUCK:  y = stuck_level;
                BIT_PATTERN: y = n < 2560 ? pattern[n] : 1'b0;
                default: begin
                    logic coin;
                    coin = $random(seed) & 1;
                    random_run = coin == y ? random_run + 1 : 1;
                    if (random_run > 6) begin
                        coin = !y;
                        random_run = 1;
                    end
                    y = coin;
                end
            endcase
        end
        bit_in = y;
    end

    // ---- Outputs against the cycle model, read at mid-cycle ----
    int  conv_cycle   = -1;
    int  done_cycle   = -1;
    int  ended_length = 0;
    int  case_valid   = 0;
    int  case_range   = 0;
    int  first_frame  = 0;      // frames counted from here on
    logic done_before = 1'b0;

    always @(posedge clk) begin
        #250;
        check_dec(conv === ref_conv, "conv against the cycle model");
        check_dec(chop === ref_chop, "chop against the cycle model");
        check_dec(valid === ref_valid, "valid against the cycle model");
        check_dec(range_err === ref_range, "range_err against the cycle model");
        check_dec(result === ref_result[21:0], "result against the cycle model");
        if (done === 1'b1 && !done_before)
            done_cycle = cycles;
        done_before = done === 1'b1;
        if (valid === 1'b1 || range_err === 1'b1) begin
            ended_length = cycles - conv_cycle;
            if (end_frame >= first_frame) begin
                case_valid += valid;
                case_range += range_err;
            end
        end
        if (conv === 1'b1)
            conv_cycle = cycles;
        if (valid === 1'b1) begin
            check_dec(end_cycle == cycles, "valid at the model's N-th cycle");
            check_dec(end_q * result + end_v2 == end_p * end_n * (end_n - 1) / 2,
                      $sformatf("identity at N = %0d, mu = %0d/%0d, V2 = %0d",
                                end_n, end_p, end_q, end_v2));
        end
    end

    // ---- First frame after done ----
    // conv rises on the first rising clk edge after the first ph1o rise that
    // follows done, 446-470 ns after that rise.
    int   first_checked = 0;
    logic awaiting_first = 1'b0;

    always @(posedge done)
        awaiting_first = 1'b1;

    always @(posedge conv) begin
        if (awaiting_first) begin
            #1;
            first_checked++;
            check_dec(rise_cycle == cycles - 1, "first conv on the edge after a ph1o rise");
            check_dec(rise_cycle >= done_cycle && rise_cycle < done_cycle + OUTER,
                      "first frame on the first ph1o rise after done");
            check_dec($realtime - 1.0 - rise_time >= 446.0 && $realtime - 1.0 - rise_time <= 470.0,
                      $sformatf("ph1o rise to conv %.1f ns", $realtime - 1.0 - rise_time));
        end
        awaiting_first = 1'b0;
    end

    // ---- Steps of the decimator cases ----
    task automatic mid_cycle();
        @(posedge clk);
        #250;
    endtask

    task automatic wait_conv(input int limit);
        int waited;
        waited = 0;
        do begin
            mid_cycle();
            waited++;
        end while (conv !== 1'b1 && waited < limit);
        check_dec(conv === 1'b1, $sformatf("conv within %0d cycles", limit));
    endtask

    // Wait for count frame ends, at most limit cycles.
    task automatic wait_ends(input int count, input int limit);
        for (int waited = 0; case_valid + case_range < count && waited < limit; waited++)
            mid_cycle();
        check_dec(case_valid + case_range >= count,
                  $sformatf("%0d frame ends within %0d cycles", count, limit));
    endtask

    // Bits for the frames that start from now on.
    task automatic next_frames(input int kind, input longint mu_p, input longint mu_q,
                               input logic [1:0] code);
        next_mode  = kind;
        next_p     = mu_p;
        next_q     = mu_q;
        osr        = code;
        first_frame = frames + 1;
        case_valid = 0;
        case_range = 0;
    endtask

    // Run count frames of the settings and count their ends.
    task automatic run_frames(input string name, input int kind, input longint mu_p,
                              input longint mu_q, input logic [1:0] code, input int count,
                              input logic in_range);
        label = name;
        cases = cases + 1;
        next_frames(kind, mu_p, mu_q, code);
        for (int waited = 0; case_valid + case_range < count
             && waited < count * frame_length(code) + 2560 + 2 * OUTER; waited++)
            mid_cycle();
        check_dec(ended_length == frame_length(code), "frame length from osr");
        if (in_range) begin
            check_dec(case_valid == count, "every frame valid");
            if (kind == BIT_LOOP)
                check_dec(end_v2 <= 4 * end_q && end_v2 >= -4 * end_q,
                          "residue within one full scale");
        end else begin
            check_dec(case_range == count, "every frame flagged out of range");
        end
        check_dec(case_valid + case_range == count, "one end a frame");
    endtask

    // Alternating bits with a run of one level at a chosen place.
    task automatic set_pattern(input int length, input logic level, input int from, input int run);
        for (int m = 0; m < 2560; m++)
            pattern[m] = m % 2;
        pattern[0] = 1'b0;
        for (int m = from; m < from + run && m < length; m++)
            pattern[m] = level;
        if (from + run < length)
            pattern[from + run] = !level;
        if (from > 0)
            pattern[from - 1] = !level;
    endtask

    // A sum of weights set exactly: from one 1 in every 7 bits (below 0.15)
    // or one 0 in every 7 (above 0.85), bits of the largest weights that fit
    // are turned until the sum is the target. Bit 0 stays 0, as conv holds it.
    task automatic set_pattern_sum(input int length, input longint target, input logic dense);
        longint sum;
        sum = 0;
        for (int m = 0; m < 2560; m++) begin
            pattern[m] = m > 0 && (m % 7 == 3) != dense;
            if (m < length)
                sum += (length + 1 - m) * pattern[m];
        end
        for (int m = 1; m < length; m++)
            if (pattern[m] == dense && sum != target
                && (dense ? sum - target : target - sum) >= length + 1 - m
                && (dense ? sum - target : target - sum) != length + 2 - m) begin
                pattern[m] = !dense;
                sum += dense ? -(length + 1 - m) : length + 1 - m;
            end
        check_dec(sum == target, $sformatf("pattern of sum %0d built", target));
    endtask

    // Calibrate at a fixed offset and leave the logic with done high.
    task automatic settle(input string name, input int kind);
        calibrate(name, 20.3, kind);
        garbage = 1'b1;
    endtask

    // ---- Quick mode: subsets ----
    function automatic logic quick_sum(input int code, input int side);
        quick_sum = code == 0 || code == 1 && side <= 1 || code == 2 && side == 2;
    endfunction

    function automatic logic quick_stop(input int i);
        quick_stop = i == 0 || i == 2 || i == 5 || i == 6;
    endfunction

    // ---- Cases ----
    initial begin
        quick = $value$plusargs("quick=%s", part);
        if (quick && part != "cal" && part != "dec")
            $fatal(1, "+quick=%s: cal or dec", part);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #250;

        if (part != "dec") begin
            // Offsets across the span in fine steps
            for (int i = 0; -0.45 + 0.137 * i <= 63.0; i += quick ? 13 : 1)
                calibrate($sformatf("sweep %.3f", -0.45 + 0.137 * i), -0.45 + 0.137 * i,
                          i % 5 == 0 ? START_RESET : START_RECAL);

            // k + 1/2 plus and minus a little, both neighbours of every boundary
            for (int k = -1; k <= 63; k += quick ? 8 : 1) begin
                calibrate($sformatf("boundary %0d.5 +", k), k + 0.5 + NUDGE_LSB, START_RECAL);
                calibrate($sformatf("boundary %0d.5 -", k), k + 0.5 - NUDGE_LSB, START_RECAL);
            end
            // top threshold of the span (code 63 with half off)
            calibrate("top threshold +", 63.0 + NUDGE_LSB, START_RECAL);
            calibrate("top threshold -", 63.0 - NUDGE_LSB, START_RECAL);

            // On a boundary: metastable decisions, either neighbour allowed
            for (int k = 0; k <= 62; k += 7)
                for (int r = 0; r < (quick ? 1 : 4); r++)
                    calibrate($sformatf("on boundary %0d.5", k), k + 0.5, START_RECAL);
            for (int r = 0; r < (quick ? 1 : 4); r++) begin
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
        end


        // ==== Decimator ====
        if (part != "cal") begin
            settle("decimator set-up", START_RESET);

            // Arbitrary bit strings: the identity at every N
            for (int code = 0; code < 4; code++)
                if (!quick || code == 0 || code == 3)
                    run_frames($sformatf("random bits, osr %0d", code), BIT_RANDOM, 3, 7,
                               code, code == 2 ? 2 : quick && code == 3 ? 1 : 3, 1'b1);

            // The loop inside its range
            for (int code = 0; code < (quick ? 1 : 4); code++) begin
                run_frames($sformatf("mu 0.42, osr %0d", code), BIT_LOOP, 21, 50, code, 1, 1'b1);
                run_frames($sformatf("mu 0.5, osr %0d", code), BIT_LOOP, 1, 2, code, 1, 1'b1);
                run_frames($sformatf("mu 0.79, osr %0d", code), BIT_LOOP, 79, 100, code, 1, 1'b1);
            end
            run_frames("mu 0.16", BIT_LOOP, 4, 25, 2'd0, 1, 1'b1);
            run_frames("mu 0.84", BIT_LOOP, 21, 25, 2'd0, 1, 1'b1);

            // Outside it: range_err and no valid
            for (int code = 0; code < (quick ? 1 : 3); code++) begin
                run_frames($sformatf("mu 0.1, osr %0d", code), BIT_LOOP, 1, 10, code, 1, 1'b0);
                run_frames($sformatf("mu 0.9, osr %0d", code), BIT_LOOP, 9, 10, code, 1, 1'b0);
            end
            stuck_level = 1;
            run_frames("bit stuck at 1", BIT_STUCK, 1, 2, 2'd0, 1, 1'b0);
            stuck_level = 0;
            run_frames("bit stuck at 0", BIT_STUCK, 1, 2, 2'd0, 1, 1'b0);

            // One run of RUN_LIMIT bits is kept, one more is flagged, at the
            // frame's start (y[0] included), in its middle and at its end (the
            // last bit included).
            for (int level = 0; level < 2; level++)
                for (int place = 0; place < 3; place++)
                    for (int extra = 0; extra < 2; extra++) begin
                        int from;
                        from = place == 0 ? level
                             : place == 1 ? 71
                             :              160 - RUN_LIMIT - extra;
                        set_pattern(160, level, from, RUN_LIMIT + extra);
                        run_frames($sformatf("run of %0d at %0d, level %0d", RUN_LIMIT + extra,
                                             from, level),
                                   BIT_PATTERN, 1, 2, 2'd0, 1, extra == 0);
                    end
            // Sums on either side of 0.15 and 0.85 of N (N - 1) / 2
            for (int code = 0; code < 3; code++) begin
                longint half_span;
                half_span = frame_length(code) * (frame_length(code) - 1) / 2;
                for (int side = 0; side < 4; side++) begin
                    longint target;
                    if (quick && !quick_sum(code, side))
                        continue;
                    target = side == 0 ? 3 * half_span / 20 - 1
                           : side == 1 ? 3 * half_span / 20
                           : side == 2 ? 17 * half_span / 20
                           :             17 * half_span / 20 + 1;
                    set_pattern_sum(frame_length(code), target, side >= 2);
                    run_frames($sformatf("sum %0d at N = %0d", target, frame_length(code)),
                               BIT_PATTERN, 1, 2, code, 1, side == 1 || side == 2);
                end
            end

            if (!quick) begin
                set_pattern(640, 1'b1, 333, RUN_LIMIT + 1);
                run_frames("run of 17 at N = 640", BIT_PATTERN, 1, 2, 2'd1, 1, 1'b0);
                set_pattern(640, 1'b0, 333, RUN_LIMIT);
                run_frames("run of 16 at N = 640", BIT_PATTERN, 1, 2, 2'd1, 1, 1'b1);
            end

            // osr changed in the conv cycle and in the middle of a frame: the
            // next frame takes it (osr 1 in quick mode, 2 otherwise)
            for (int at = 0; at <= 80; at += 80) begin
                logic [1:0] changed;
                changed = quick ? 2'd1 : 2'd2;
                label = $sformatf("osr changed at cycle %0d", at);
                cases = cases + 1;
                next_frames(BIT_LOOP, 1, 2, 2'd0);
                wait_conv(3000);
                repeat (at) mid_cycle();
                osr = changed;
                wait_ends(1, 2560 + 2 * OUTER);
                check_dec(ended_length == 160, "frame keeps the osr of its start");
                wait_ends(2, 2560 + 2 * OUTER);
                check_dec(ended_length == frame_length(changed), "next frame takes the new osr");
                check_dec(case_valid == 2, "both frames valid");
            end

            // recal and reset inside a frame: no valid from it, then a clean
            // restart on the first outer edge after done
            for (int i = 0; i < 7; i++) begin
                int stop;
                int kind;
                stop = i == 0 ? 0 : i == 1 ? 1 : i == 2 ? 40 : i == 3 ? 80
                     : i == 4 ? 158 : i == 5 ? 159 : 160;
                if (quick && !quick_stop(i))
                    continue;
                for (kind = START_RESET; kind <= START_RECAL; kind++) begin
                    int checked;
                    next_frames(BIT_LOOP, 79, 100, 2'd0);
                    wait_conv(3000);
                    repeat (stop) mid_cycle();
                    checked = first_checked;
                    calibrate($sformatf("%s in cycle %0d of a frame",
                                        kind == START_RESET ? "reset" : "recal", stop),
                              15.6, kind);
                    check_dec(case_valid == (stop == 160), "no valid from the cut frame");
                    check_dec(case_range == 0, "no range_err from the cut frame");
                    next_frames(BIT_LOOP, 21, 50, 2'd0);
                    wait_ends(1, 160 + 2 * OUTER);
                    check_dec(first_checked == checked + 1, "first frame after done checked");
                    check_dec(case_valid == 1, "first frame after the restart valid");
                end
            end

            // First frame after calibration at every phase of the outer period
            for (int shift = 0; shift < OUTER; shift += quick ? 9 : 3) begin
                int checked;
                checked = first_checked;
                next_frames(BIT_LOOP, 1, 2, 2'd0);
                repeat (shift) mid_cycle();
                settle($sformatf("first frame, %0d cycles later", shift), START_RESET);
                wait_ends(1, 2560 + 2 * OUTER);
                check_dec(first_checked == checked + 1, "first frame after done checked");
                check_dec(case_valid == 1, "first frame valid");
            end

            label = "decimator";
            check_dec(first_checked > (quick ? 10 : 20), "first frames seen");
        end

        label = "model";
        if (part != "dec")
            check(metastable > 0, "no decision was taken at random", 0);
        report();
    end

endmodule
