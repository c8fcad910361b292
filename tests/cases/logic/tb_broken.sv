// A bench that does not build (a missing semicolon): scripts/logic.py must fail.
module tb_broken;
    initial $display("logic_reset: checks = 1, unknown_outputs = 0, x_at_start = 31")
endmodule
