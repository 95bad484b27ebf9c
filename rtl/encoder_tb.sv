// Self-checking bench of the Monwin encoder (rtl/encoder.sv). Run by benches/logic.sh.
//
// Clock 125 MHz (8 ns). As in the macro, therm changes 1.5 ns after clk rises (clk_u) and the
// encoder registers it at the next clk rise: a word applied in period k is dout in period k+1.
//
// Cases, all bounded by count, random ones from a fixed seed:
//   latency  alternating codes, one word a period: dout after each edge is the code of the word
//            applied in the period before, and dout holds while therm changes within a period
//   clean    every clean thermometer code 0..63 gives its own code
//   single   every clean code with every single bit flipped: a lone bit two or more places from
//            the code's edge is removed (code unchanged), any other moves the code by <= 1
//   runs     every clean code with every contiguous run of 2 and 3 flipped bits
//   dr7      the design review's falling-step words (DR-7): two-bit and three-bit bubbles
//            between one-hot positions 53 and 58, and steps 62->1, 1->62, 40->24, 36->28 with
//            each of the 256 mixes of old and new groups (group g = comparators 8g..8g+7,
//            skewed group clocks)
//   between  random words bitwise between two clean codes: the code lies between them
//   random   random words: the code is the ones-count of the corrected word
// Every case checks that the code equals the reference: the ones-count of the word after the
// 3-input majority (ends padded with 1 below and 0 above). Bubble cases also check the bound of
// DR-7: for a word whose nearest clean codes are at Hamming distance n (a bubble of n bits), the
// code is within n LSB of each of those nearest codes.
// It prints `failures = N` and `cases = M`, then $finish.

`timescale 1ns / 1ps

module encoder_tb;

    localparam real T_CLK = 8.0;    // ns, 125 MS/s
    localparam real T_U   = 1.5;    // ns, clk_u after clk rises (t_d)
    localparam int  SEED  = 20250611;
    localparam int  MAX_REPORTS = 20;

    logic        clk = 1'b0;
    logic [62:0] therm = '0;
    logic [5:0]  dout;

    encoder dut (.clk(clk), .therm(therm), .dout(dout));

    always #(T_CLK / 2) clk = ~clk;

    int failures = 0;
    int cases = 0;
    int seed = SEED;
    int cat_cases, cat_fail;
    logic [5:0] prev_code;
    bit have_prev = 1'b0;

    // ---------------------------------------------------------------- reference model
    function automatic logic [62:0] clean(input int c);   // thermometer code c (c ones)
        logic [63:0] w = (64'd1 << c) - 64'd1;
        return w[62:0];
    endfunction

    function automatic int ref_code(input logic [62:0] w);
        int n = 0;
        for (int k = 0; k < 63; k++) begin
            int below = (k == 0)  ? 1 : int'(w[k-1]);
            int above = (k == 62) ? 0 : int'(w[k+1]);
            if (below + int'(w[k]) + above >= 2) n++;
        end
        return n;
    endfunction

    function automatic int iabs(input int x);
        return (x < 0) ? -x : x;
    endfunction

    function automatic logic [62:0] rand_word();
        logic [31:0] a = $random(seed);
        logic [31:0] b = $random(seed);
        return {a[30:0], b};
    endfunction

    // ---------------------------------------------------------------- stimulus and checks
    task automatic fail(input string what, input logic [62:0] w, input int got, input int want);
        failures++;
        cat_fail++;
        if (failures <= MAX_REPORTS)
            $display("FAIL %s: therm=%b dout=%0d expected %0d", what, w, got, want);
    endtask

    // One conversion: therm = w at clk_u, dout read after the next clk rise. Also checks that
    // dout kept the previous code through the period in which therm changed (a register, not
    // a transparent path).
    task automatic convert(input logic [62:0] w, output int code);
        logic [5:0] held;
        @(posedge clk);
        #(T_U) therm = w;
        #(T_CLK - T_U - 0.2) held = dout;
        if (have_prev && held !== prev_code)
            fail("dout changed within the period", w, held, prev_code);
        @(posedge clk);
        #0.2;
        if ($isunknown(dout)) begin
            fail("dout unknown", w, -1, ref_code(w));
            code = -1;
        end else begin
            code = dout;
        end
        prev_code = dout;
        have_prev = 1'b1;
    endtask

    // A case: the code must equal the reference; bubble cases also check the DR-7 bound.
    task automatic check(input string what, input logic [62:0] w, input bit bound);
        int code, want, dmin, ones_total, zeros_below, ones_below;
        int d [64];
        cases++;
        cat_cases++;
        convert(w, code);
        want = ref_code(w);
        if (code != want) fail({what, ": not the ones-count of the corrected word"}, w, code, want);
        if (bound) begin
            // Hamming distance to clean code c: zeros of w below c plus ones of w from c up
            ones_total = $countones(w);
            zeros_below = 0;
            ones_below = 0;
            for (int c = 0; c <= 63; c++) begin
                d[c] = zeros_below + (ones_total - ones_below);
                if (c < 63) begin
                    if (w[c]) ones_below++;
                    else zeros_below++;
                end
            end
            dmin = 64;
            for (int c = 0; c <= 63; c++)
                if (d[c] < dmin) dmin = d[c];
            for (int c = 0; c <= 63; c++)
                if (d[c] == dmin && iabs(code - c) > dmin)
                    fail($sformatf("%s: bubble of %0d bits moves code %0d by more", what, dmin, c),
                         w, code, c);
        end
    endtask

    task automatic begin_cat();
        cat_cases = 0;
        cat_fail = 0;
    endtask

    task automatic end_cat(input string name);
        $display("  %-8s cases %6d  failures %0d", name, cat_cases, cat_fail);
    endtask

    initial begin
        int code, lo, hi;
        logic [62:0] w, mask;

        $display("encoder_tb: seed %0d", SEED);

        // ---- latency: one word a period, pipelined; dout after edge k+1 is the code of the
        // word applied in period k, and never the code of the word applied in period k+1.
        begin_cat();
        begin
            int want_prev, c;
            logic [5:0] held;
            want_prev = -1;
            for (int i = 0; i < 64; i++) begin
                c = (i % 2) ? 63 - i / 2 : i / 2;   // 0, 63, 1, 62, ...: every code changes
                @(posedge clk);
                #0.2;
                if (want_prev >= 0) begin
                    cases++;
                    cat_cases++;
                    if (dout !== 6'(want_prev)) fail("latency: dout is not last period's code",
                                                     clean(c), dout, want_prev);
                end
                #(T_U - 0.2) therm = clean(c);
                #(T_CLK - T_U - 0.2) held = dout;
                if (want_prev >= 0 && held !== 6'(want_prev))
                    fail("latency: dout changed before the next edge", clean(c), held,
                         want_prev);
                want_prev = c;
            end
            @(posedge clk);
            #0.2;
            prev_code = dout;
            have_prev = 1'b1;
        end
        end_cat("latency");

        // ---- every clean code
        begin_cat();
        for (int c = 0; c <= 63; c++) begin
            check("clean", clean(c), 1'b0);
            if (prev_code != 6'(c)) fail("clean: wrong code", clean(c), prev_code, c);
        end
        end_cat("clean");

        // ---- single bubbles: every code, every bit
        begin_cat();
        for (int c = 0; c <= 63; c++)
            for (int p = 0; p < 63; p++) begin
                w = clean(c);
                w[p] = ~w[p];
                check("single", w, 1'b1);
                // a lone bit two or more places from the edge (between bits c-1 and c) is removed
                if ((p <= c - 3 || p >= c + 2) && prev_code != 6'(c))
                    fail("single: lone bit not removed", w, prev_code, c);
                if (iabs(int'(prev_code) - c) > 1)
                    fail("single: moved by more than 1", w, prev_code, c);
            end
        end_cat("single");

        // ---- contiguous runs of 2 and 3 flipped bits: every code, every place
        begin_cat();
        for (int n = 2; n <= 3; n++)
            for (int c = 0; c <= 63; c++)
                for (int p = 0; p + n <= 63; p++) begin
                    w = clean(c);
                    for (int j = 0; j < n; j++) w[p+j] = ~w[p+j];
                    check($sformatf("run%0d", n), w, 1'b1);
                end
        end_cat("runs");

        // ---- DR-7: falling-step words
        begin_cat();
        // two-bit bubble: one-hot at 53 and 58 (ones 0..52, zeros 53..54, ones 55..57)
        w = clean(53);
        w[57:55] = '1;
        check("dr7 53/58 two-bit", w, 1'b1);
        if (prev_code < 53 || prev_code > 58) fail("dr7: outside 53..58", w, prev_code, 53);
        // three-bit bubble: ones 0..52, zeros 53..55, ones 56..57
        w = clean(53);
        w[57:56] = '1;
        check("dr7 53/58 three-bit", w, 1'b1);
        if (prev_code < 53 || prev_code > 58) fail("dr7: outside 53..58", w, prev_code, 53);
        // steps with every mix of old and new groups (group g = comparators 8g..8g+7)
        for (int s = 0; s < 4; s++) begin
            int a, b;
            case (s)
                0: begin a = 62; b = 1;  end
                1: begin a = 1;  b = 62; end
                2: begin a = 40; b = 24; end
                default: begin a = 36; b = 28; end
            endcase
            lo = (a < b) ? a : b;
            hi = (a < b) ? b : a;
            for (int m = 0; m < 256; m++) begin
                mask = '0;
                // bit k is comparator k+1, in group (k+1)/8; m's bit g: group g holds the new code
                for (int k = 0; k < 63; k++) mask[k] = m[(k+1)/8];
                w = (clean(b) & mask) | (clean(a) & ~mask);
                check($sformatf("dr7 step %0d->%0d", a, b), w, 1'b0);
                if (prev_code < lo || prev_code > hi)
                    fail($sformatf("dr7 step %0d->%0d: outside the settled codes", a, b), w,
                         prev_code, lo);
            end
        end
        end_cat("dr7");

        // ---- random words between two clean codes (any skew pattern of a step)
        begin_cat();
        for (int i = 0; i < 1000; i++) begin
            lo = {$random(seed)} % 64;
            hi = {$random(seed)} % 64;
            if (lo > hi) begin
                code = lo;      // swap
                lo = hi;
                hi = code;
            end
            mask = rand_word();
            w = clean(lo) | (mask & clean(hi));
            check("between", w, 1'b0);
            if (prev_code < lo || prev_code > hi)
                fail($sformatf("between %0d and %0d", lo, hi), w, prev_code, lo);
        end
        end_cat("between");

        // ---- random words: the code is the ones-count of the corrected word
        begin_cat();
        for (int i = 0; i < 1000; i++) check("random", rand_word(), 1'b0);
        end_cat("random");

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
