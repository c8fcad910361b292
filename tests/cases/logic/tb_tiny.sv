// A bench that builds with the logic and the channel model and prints one
// known reset summary: scripts/logic.py must read it back.
`timescale 1ns / 1ps
module tb_tiny;
    initial begin
        $display("UNKNOWN: done is x 1 ns after RST_N fell (test case, t = 0.0000 ms)");
        $display("logic_reset: checks = 3, unknown_outputs = 1, x_at_start = 31");
        $finish;
    end
endmodule
