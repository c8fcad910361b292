// tb_logic: the self-checking bench of skim_ctrl around the behavioural
// channel (channel_model.sv). Row logic_bench.
//
// What it checks:
//  - every search's code against the code expected from the model, found
//    over all 256 codes (the largest code whose search-frame end voltage lies
//    above the comparator's threshold; 0 if none does), for random pedestals
//    and comparator offsets of either sign from a fixed seed, and for the
//    edges: beyond either end of the trim range, codes 0, 1, 127, 128, 254,
//    255, each pedestal that puts a search frame's end exactly on the
//    threshold (a tie: CMP = 0) or 1/64 pA above it, and each that puts the
//    threshold exactly between two codes;
//  - inside the range, the run frame's end voltage within half a step
//    (31.25 mV) of the threshold;
//  - the frame timing, every frame: 35 cycles, reset 1, the strobe once in
//    cycle 33 after 32 cycles of integration, then the decide cycle;
//  - the array's controls move only while the reset switch is closed;
//  - the half-LSB leg off in each of the 8 search frames and on in run
//    frames, DONE low in a search and high after it, the MSB-first trials;
//  - therm[14:0] (therm[i] = code[7:4] > i) and b = code[3:0], every cycle;
//  - TRIM held until DONE and beyond gives one search, not two; a re-trim
//    raised and dropped within a frame, at every cycle of it and 1 to 3
//    cycles wide, is not lost and clears DONE at once; TRIM pulses during a
//    search are ignored;
//  - RST_N asserted mid-search (in a reset phase, mid-integration, at the
//    strobe, in the decide cycle): everything at its reset state at once and
//    until release; frames resume at code 128; a TRIM held through reset asks
//    for nothing; a clean search after release.
// Each failed check prints one "FAIL:" line (the first 200; the count goes
// on). The last line is "logic_bench: checks = N, failures = M, searches = S";
// a bench that runs past its time limit prints "TIMEOUT:" before it.
`timescale 1ns / 1ps

module tb_logic;
    localparam real TCK      = 62500.0;  // ns, 16 kHz
    localparam int  FRAME    = 35;
    localparam int  RESET    = 1;
    localparam int  INTEG    = 32;
    localparam int  STROBE_AT = RESET + INTEG;  // 33
    localparam real STEP_MV  = 62.5;            // one code: 62.5 pA x 2 ms / 2 pF
    localparam real HALF_MV  = 31.25;
    localparam int  MAXF     = 8192;            // frames recorded
    localparam int  SEED     = 20261223;

    logic clk = 1'b0, rst_n = 1'b0, trim = 1'b0;
    `include "harness.svh"

    // ---- bookkeeping
    int checks = 0, failures = 0, searches = 0;
    string scene = "start";
    int frame_no = 0;  // frames started since time 0 (whole ones, after a reset)

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 200)
                $display("FAIL: [%s] %s (t = %0.4f ms, frame %0d, code %0d, half %0b, done %0b)",
                         scene, what, $realtime / 1.0e6, frame_no, code, half, done);
        end
    endtask

    // ---- the frame monitor: every frame from the first whole one after a reset
    int cyc = -1;      // cycle within the frame; -1 until a frame start is seen
    int n_rst = 0, n_stb = 0, stb_at = -1;
    logic prev_rst_int = 1'b1;
    logic [7:0] rec_code [MAXF];
    logic       rec_half [MAXF];
    logic       rec_done [MAXF];   // at the frame's start
    logic       rec_cmp  [MAXF];   // the model's decision at this frame's strobe
    real        rec_v    [MAXF];   // V(INT) at this frame's strobe, mV
    int         rec_int  [MAXF];   // cycles integrated at the strobe

    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
            cyc = -1;
            prev_rst_int = 1'b1;
        end else begin
            check(!$isunknown({rst_int, strobe, therm, b, half, code, done}),
                  "every output known while RST_N is high");
            if (rst_int === 1'b1 && prev_rst_int === 1'b0) begin
                if (cyc >= 0) begin
                    check(cyc + 1 == FRAME, $sformatf("a frame lasts %0d cycles (saw %0d)", FRAME, cyc + 1));
                    check(n_rst == RESET, $sformatf("the reset phase lasts %0d cycles (saw %0d)", RESET, n_rst));
                    check(n_stb == 1 && stb_at == STROBE_AT,
                          $sformatf("one strobe, in cycle %0d (saw %0d, the last in %0d)", STROBE_AT, n_stb, stb_at));
                end
                frame_no++;
                if (frame_no < MAXF) begin
                    rec_code[frame_no] = code;
                    rec_half[frame_no] = half;
                    rec_done[frame_no] = done;
                    rec_cmp[frame_no]  = 1'bx;
                    rec_v[frame_no]    = 0.0;
                    rec_int[frame_no]  = -1;
                end
                cyc = 0; n_rst = 0; n_stb = 0; stb_at = -1;
            end else if (cyc >= 0) begin
                cyc++;
                if (cyc == FRAME + 2) begin
                    check(1'b0, $sformatf("no new frame %0d cycles after a frame start", FRAME + 2));
                    cyc = -1;
                end
            end
            if (cyc >= 0) begin
                if (rst_int === 1'b1) n_rst++;
                if (strobe === 1'b1) begin
                    n_stb++;
                    stb_at = cyc;
                    if (frame_no < MAXF) begin
                        rec_cmp[frame_no] = ch.cmp;
                        rec_v[frame_no]   = ch.v_strobe_mv;
                        rec_int[frame_no] = ch.cycles_at_strobe;
                    end
                end
                if (rst_int !== 1'b1 && frame_no < MAXF)
                    check(code === rec_code[frame_no] && half === rec_half[frame_no],
                          "the array's controls move only while the reset switch is closed");
            end
            prev_rst_int = rst_int;
        end
    end

    // The thermometer and binary nibble against the code, every cycle, in
    // reset too.
    always @(negedge clk) begin
        logic [14:0] want;
        for (int i = 0; i < 15; i++) want[i] = (code[7:4] > i);
        check(therm === want, $sformatf("therm = %015b for code %0d (want %015b)", therm, code, want));
        check(b === code[3:0], $sformatf("b = %0d for code %0d", b, code));
    end

    // ---- time
    task automatic tick();  // to just after the next falling edge
        @(negedge clk);
        #1;
    endtask

    task automatic to_frame_start();
        int f = frame_no;
        while (frame_no == f) tick();
    endtask

    task automatic to_cycle(input int c);  // the next time the monitor is in cycle c
        do tick(); while (cyc != c);
    endtask

    task automatic to_frame(input int f);  // until frame f has started
        while (frame_no < f) tick();
    endtask

    // ---- the model's expected code, over all 256 codes
    function automatic int expected_code(input real ped, input real off);
        int best = 0;
        for (int c = 0; c < 256; c++)
            if (ch.v_end_mv(c, 0, ped) > 1000.0 + off) best = c;
        return best;
    endfunction

    function automatic bit in_range(input real ped, input real off);
        return ch.v_end_mv(0, 0, ped) > 1000.0 + off && !(ch.v_end_mv(255, 0, ped) > 1000.0 + off);
    endfunction

    // The pedestal that puts code c's search-frame end `steps` steps above the
    // threshold (0: a tie; 0.5: the threshold midway between c and c + 1).
    function automatic real ped_at(input int c, input real steps, input real off);
        return (1000.0 + off) + steps * STEP_MV - 1400.0 + 42000.0 + c * 62.5;
    endfunction

    // ---- one search, read from the frame records
    // After a TRIM edge in frame f_edge, the search starts at the next frame
    // boundary or, when the edge is still in the synchroniser there, at the
    // one after. Checks the 8 search frames and the run frame after them;
    // `tail` more run frames must show no second search.
    task automatic judge_search(input int f_edge, input real ped, input real off, input int tail,
                                output int s);
        int exp = expected_code(ped, off);
        s = -1;
        to_frame(f_edge + 2);
        if (rec_half[f_edge + 1] === 1'b0) s = f_edge + 1;
        else if (rec_half[f_edge + 2] === 1'b0) s = f_edge + 2;
        check(s > 0, "a search starts at one of the two frame boundaries after the TRIM edge");
        if (s < 0) return;
        for (int f = f_edge + 1; f < s; f++)
            check(rec_half[f] === 1'b1, "a run frame before the search has the half-LSB on");
        to_frame(s + 9 + tail);
        searches++;
        check(rec_code[s] === 8'd128, $sformatf("search frame 1 tries 128 (tried %0d)", rec_code[s]));
        for (int k = 0; k < 8; k++) begin
            logic [7:0] c = rec_code[s + k];
            check(rec_half[s + k] === 1'b0, $sformatf("search frame %0d has the half-LSB off", k + 1));
            check(rec_done[s + k] === 1'b0, $sformatf("DONE low in search frame %0d", k + 1));
            check(c[7 - k] === 1'b1 && (k == 7 || (c & ((8'd1 << (7 - k)) - 8'd1)) == 8'd0),
                  $sformatf("search frame %0d tries bit %0d (code %0d)", k + 1, 7 - k, c));
            check(rec_int[s + k] == INTEG,
                  $sformatf("search frame %0d integrates %0d cycles (saw %0d)", k + 1, INTEG, rec_int[s + k]));
            check(rec_v[s + k] == ch.v_end_mv(c, 0, ped),
                  $sformatf("search frame %0d ends at the model's %.4f mV (saw %.4f)", k + 1,
                            ch.v_end_mv(c, 0, ped), rec_v[s + k]));
        end
        check(rec_code[s + 8] == exp,
              $sformatf("the search ends on the model's code %0d (pedestal %.6f pA, offset %.6f mV; ended on %0d)",
                        exp, ped, off, rec_code[s + 8]));
        for (int f = s + 8; f <= s + 8 + tail; f++) begin
            check(rec_half[f] === 1'b1, "a run frame after the search has the half-LSB on");
            check(rec_done[f] === 1'b1, "DONE high in the run frames after the search");
            check(rec_code[f] === rec_code[s + 8], "the code is held after the search (no second search)");
        end
        if (in_range(ped, off)) begin
            real err = rec_v[s + 8] - (1000.0 + off);
            check(err <= HALF_MV && err >= -HALF_MV,
                  $sformatf("the run frame ends within half a step of the threshold (%.4f mV)", err));
        end
    endtask

    // A search from a TRIM pulse `width` cycles wide raised in cycle `at` of
    // a run frame (width 0: TRIM held until DONE and `tail` frames beyond,
    // then dropped). The pedestal and offset change at that frame's start.
    task automatic search(input real ped, input real off, input int at, input int width,
                          input int tail = 1, input bit poke = 0);
        int f_edge, s, held;
        logic done_before;
        to_frame_start();
        ch.i_det_pa = ped;
        ch.offset_mv = off;
        if (at > 0) to_cycle(at);
        f_edge = frame_no;
        done_before = done;
        trim = 1'b1;
        held = 0;
        // DONE clears within the synchroniser's delay of the edge.
        for (int k = 1; k <= 4; k++) begin
            tick();
            held++;
            if (width > 0 && held == width) trim = 1'b0;
        end
        check(done === 1'b0, $sformatf("the TRIM edge clears DONE at once (it was %0b)", done_before));
        while (width > 0 && held < width) begin tick(); held++; if (held == width) trim = 1'b0; end
        if (poke) begin
            // TRIM pulses inside the search: mid-integration of frame 3 and
            // across the boundary from frame 5 to 6; both are ignored.
            to_frame(f_edge + 2);
            s = (rec_half[f_edge + 1] === 1'b0) ? f_edge + 1 : f_edge + 2;
            to_frame(s + 2);
            to_cycle(15);
            trim = 1'b1; repeat (5) tick(); trim = 1'b0;
            to_frame(s + 4);
            to_cycle(STROBE_AT - 1);
            trim = 1'b1; repeat (4) tick(); trim = 1'b0;
        end
        judge_search(f_edge, ped, off, tail, s);
        if (width == 0) begin
            // TRIM was held through the search and the checked frames: drop it.
            trim = 1'b0;
            to_frame(frame_no + 1);
            check(rec_done[frame_no] === 1'b1 && rec_half[frame_no] === 1'b1 && rec_code[frame_no] === rec_code[frame_no - 1],
                  "TRIM dropped after the search: nothing changes");
        end
    endtask

    // RST_N asserted in cycle `at` of search frame `k` (1..8), `dt` ns after
    // the falling clock edge, held `n` cycles; TRIM held high through it when
    // `trim_high`. Then a clean search.
    task automatic reset_mid_search(input int k, input int at, input real dt, input int n,
                                    input bit trim_high, input real ped, input real off);
        int f_edge, s, f0;
        to_frame_start();
        ch.i_det_pa = ped; ch.offset_mv = off;
        to_cycle(5);
        f_edge = frame_no;
        trim = 1'b1; repeat (6) tick(); trim = 1'b0;
        to_frame(f_edge + 1);
        if (rec_half[f_edge + 1] !== 1'b0) to_frame(f_edge + 2);
        s = (rec_half[f_edge + 1] === 1'b0) ? f_edge + 1 : f_edge + 2;
        // To cycle `at` of search frame k; this frame's cycle 0 counts when k = 1.
        to_frame(s + k - 1);
        while (cyc != at) tick();
        check(frame_no == s + k - 1 && rec_half[frame_no] === 1'b0,
              $sformatf("bench: RST_N asserts in search frame %0d (frame %0d of the search)", k, frame_no - s + 1));
        if (trim_high) trim = 1'b1;
        #(dt);
        rst_n = 1'b0;
        #1;
        check(rst_int === 1'b1 && strobe === 1'b0 && code === 8'd128 && half === 1'b1 && done === 1'b0,
              "RST_N asserts at once: reset switch closed, no strobe, code 128, half-LSB on, DONE low");
        repeat (n) begin
            tick();
            check(rst_int === 1'b1 && strobe === 1'b0 && code === 8'd128 && half === 1'b1 && done === 1'b0,
                  "held in reset while RST_N is low");
        end
        #(TCK / 3) rst_n = 1'b1;
        repeat (2) begin
            tick();
            check(rst_int === 1'b1 && strobe === 1'b0 && code === 8'd128 && half === 1'b1 && done === 1'b0,
                  "the reset state holds through the release's synchroniser (two edges)");
        end
        // The next edge runs the frame on from its cycle 0, the reset state.
        tick();
        check(rst_int === 1'(RESET > 1) && strobe === 1'b0 && code === 8'd128 && half === 1'b1 && done === 1'b0,
              $sformatf("after the synchroniser: cycle 1 of a frame at code 128, half-LSB on, DONE low (reset switch %b)",
                        rst_int));
        // Frames resume in run mode at code 128; a TRIM held through reset is no request.
        f0 = frame_no;
        to_frame(f0 + 3);
        for (int f = f0 + 1; f <= f0 + 3; f++)
            check(rec_code[f] === 8'd128 && rec_half[f] === 1'b1 && rec_done[f] === 1'b0,
                  $sformatf("after the release: run frames at code 128, half-LSB on, DONE low (frame code %0d)", rec_code[f]));
        trim = 1'b0;
        search(ped, off, 10, 6);
    endtask

    // ---- the pedestals
    int seed = SEED;
    function automatic int urand(input int n);  // 0 .. n-1, from the fixed seed
        int r = $random(seed);
        if (r < 0) r = -r;
        if (r < 0) r = 0;
        return r % n;
    endfunction

    real offs[4] = '{0.0, 25.0, -25.0, 7.015625};
    int  edge_codes[6] = '{0, 1, 127, 128, 254, 255};

    initial begin
        real ped, off;
        int exp, c, at;
        // Power-up: RST_N low, then released between clock edges.
        #(3.3 * TCK) rst_n = 1'b1;
        scene = "after reset";
        repeat (2) tick();  // the release's synchroniser
        check(code === 8'd128 && half === 1'b1 && done === 1'b0 && rst_int === 1'b1,
              "after reset: code 128, half-LSB on, DONE low, reset switch closed");
        to_frame_start();
        to_frame_start();
        check(!$isunknown(cmp), "the comparator holds a decision after the first strobe");

        // Edges, at each offset.
        scene = "edges";
        foreach (offs[i]) begin
            off = offs[i];
            // beyond either end of the range
            search(40000.0, off, 10, 6);
            search(60000.0, off, 10, 6);
            // the ties and their neighbours at codes 0, 1, 127, 128, 254, 255
            for (int j = 0; j < 6; j++) begin
                c = edge_codes[j];
                // exactly on the threshold: CMP = 0 at c
                ped = ped_at(c, 0.0, off);
                exp = expected_code(ped, off);
                check(exp == ((c == 0) ? 0 : c - 1), $sformatf("bench: a tie at code %0d expects %0d", c, exp));
                search(ped, off, 10, 6);
                // 1/64 pA above the tie: CMP = 1 at c
                ped = ped + 1.0 / 64.0;
                exp = expected_code(ped, off);
                check(exp == c, $sformatf("bench: just above a tie at code %0d expects %0d", c, exp));
                search(ped, off, 10, 6);
                // the threshold midway between c and c + 1
                ped = ped_at(c, 0.5, off);
                exp = expected_code(ped, off);
                check(exp == c, $sformatf("bench: midway above code %0d expects %0d", c, exp));
                search(ped, off, 10, 6);
            end
        end

        // TRIM held until DONE and beyond: one search.
        scene = "TRIM held";
        search(50000.0, 0.0, 10, 0, 3);
        search(45000.0, -12.5, 17, 0, 3);
        search(55000.0, 18.0, STROBE_AT - 1, 0, 3);

        // Re-trims raised and dropped within a frame, at every cycle of it
        // (the reset cycle, the integration, the strobe and the boundary's
        // decide cycle), each width at each.
        scene = "re-trim";
        for (int w = 1; w <= 3; w++)
            for (at = 0; at < FRAME; at++) begin
                ped = 44000.0 + urand(12000 * 64) / 64.0;
                off = (urand(60 * 64) - 30 * 64) / 64.0;
                search(ped, off, at, w);
            end

        // TRIM pulses during a search are ignored.
        scene = "TRIM in a search";
        search(48000.0, 5.0, 10, 6, 2, 1);
        search(52500.0, -20.0, 25, 2, 2, 1);
        search(41900.0, 0.0, 2, 3, 2, 1);

        // RST_N mid-search.
        scene = "RST_N mid-search";
        reset_mid_search(1, 0, 2000.0, 3, 0, 50000.0, 0.0);             // in search frame 1's reset cycle
        reset_mid_search(4, 17, TCK / 3, 2, 1, 47000.0, 9.0);           // mid-integration, TRIM held through it
        reset_mid_search(6, STROBE_AT, 100.0, 5, 0, 53000.0, -9.0);     // at the strobe
        reset_mid_search(8, STROBE_AT + 1, 7000.0, 1, 1, 56000.0, 15.0); // in the last decide cycle

        // Random pedestals over the trim range and past its ends, random offsets.
        scene = "random";
        for (int n = 0; n < 40; n++) begin
            ped = 41000.0 + urand(17600 * 64) / 64.0;
            off = (urand(60 * 64) - 30 * 64) / 64.0;
            search(ped, off, 1 + urand(FRAME - 1), 1 + urand(3));
        end

        $display("logic_bench: checks = %0d, failures = %0d, searches = %0d", checks, failures, searches);
        $finish;
    end

    initial begin
        #(5000.0 * FRAME * TCK);
        $display("TIMEOUT: [%s] the bench did not end within 5000 frames", scene);
        check(1'b0, "the bench ends within 5000 frames");
        $display("logic_bench: checks = %0d, failures = %0d, searches = %0d", checks, failures, searches);
        $finish;
    end
endmodule
