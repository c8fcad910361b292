// tb_reset: the reset test of skim_ctrl in Icarus (row logic_reset).
//
// The logic starts with no initial values: every register X, RST_N and TRIM
// X, the clock running, CMP from the behavioural channel (channel_model.sv),
// whose SR latch holds no decision (X) until its first strobe. Then:
//  1. RST_N asserts between clock edges: every output must be known 1 ns
//     later and at every clock edge while RST_N is low (TRIM stays X in
//     reset; it is driven low one cycle before the release, as a pad is).
//  2. RST_N releases between clock edges: every output must be known after
//     every clock edge for 11 frames, through a whole search that reads CMP.
//  3. RST_N asserts again mid-search with TRIM and the comparator's latch
//     made unknown, and releases: the same checks.
// An output is read on both clock edges (1 ns after each) and 1 ns after each
// RST_N edge. Each output bit found X or Z is printed once ("UNKNOWN:").
// The last line: "logic_reset: checks = N, unknown_outputs = M,
// x_at_start = K", M the output bits (of 31) ever unknown after RST_N first
// asserts, K those unknown before it (the start was unknown if K > 0).
`timescale 1ns / 1ps

module tb_reset;
    localparam real TCK   = 62500.0;  // ns, 16 kHz
    localparam int  FRAME = 35;

    logic clk = 1'b0;
    logic rst_n, trim;  // no initial values: X
    `include "harness.svh"

    // The 31 output bits, as d_cosim's output vector orders them.
    wire [30:0] outs = {done, code, half, b, therm, strobe, rst_int};
    function automatic string bit_name(input int i);
        if (i == 30) return "done";
        if (i >= 22) return $sformatf("code[%0d]", i - 22);
        if (i == 21) return "half";
        if (i >= 17) return $sformatf("b[%0d]", i - 17);
        if (i >= 2)  return $sformatf("therm[%0d]", i - 2);
        if (i == 1)  return "strobe";
        return "rst_int";
    endfunction

    int  checks = 0;
    bit  seen [31];
    bit  armed = 0;   // from the first assertion of RST_N on
    string phase = "power-up";

    task automatic sample(input string when);
        if (!armed) return;
        checks++;
        for (int i = 0; i < 31; i++)
            if ($isunknown(outs[i]) && !seen[i]) begin
                seen[i] = 1;
                $display("UNKNOWN: %s is %b %s (%s, t = %0.4f ms)", bit_name(i), outs[i], when, phase,
                         $realtime / 1.0e6);
            end
    endtask

    always @(posedge clk) begin #1; sample("after a rising clock edge"); end
    always @(negedge clk) begin #1; sample("after a falling clock edge"); end

    // RST_N released between clock edges, then a frame and a half, a TRIM
    // pulse of 6 cycles and 10 frames with the whole search in them.
    task automatic release_and_search(input string label);
        phase = label;
        rst_n = 1'b1;
        #1 sample("1 ns after RST_N rose");
        #(1.5 * FRAME * TCK);
        trim = 1'b1;
        #(6 * TCK) trim = 1'b0;
        #(10.0 * FRAME * TCK);
    endtask

    function automatic int unknown_count();
        int n = 0;
        for (int i = 0; i < 31; i++) n += seen[i];
        return n;
    endfunction

    initial begin
        int x_at_start;
        x_at_start = 0;
        ch.i_det_pa  = 50000.0;
        ch.offset_mv = 0.0;
        rst_n = 1'bx;
        trim  = 1'bx;

        // The unknown start: two and a half cycles of clock with RST_N unknown.
        #(2.4 * TCK);
        for (int i = 0; i < 31; i++) x_at_start += $isunknown(outs[i]);

        // 1. RST_N asserts between clock edges.
        phase = "RST_N asserted from the unknown state";
        armed = 1;
        rst_n = 1'b0;
        #1 sample("1 ns after RST_N fell");
        #(3.0 * TCK);
        trim = 1'b0;
        #(1.0 * TCK);

        // 2. Release between clock edges, and a whole search.
        release_and_search("after the release");

        // 3. Mid-search, TRIM and the comparator's latch unknown, RST_N asserts again.
        trim = 1'b1;
        #(6 * TCK) trim = 1'b0;
        #(3.3 * FRAME * TCK);
        phase = "RST_N asserted mid-search";
        trim = 1'bx;
        ch.cmp = 1'bx;
        #(0.3 * TCK) rst_n = 1'b0;
        #1 sample("1 ns after RST_N fell");
        #(2.0 * TCK);
        trim = 1'b0;
        #(1.0 * TCK);
        release_and_search("after the second release");

        $display("logic_reset: checks = %0d, unknown_outputs = %0d, x_at_start = %0d",
                 checks, unknown_count(), x_at_start);
        $finish;
    end
endmodule
