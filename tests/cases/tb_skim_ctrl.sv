// Self-checking Icarus bench of skim_ctrl's frame timing, SAR and TRIM
// handling. The channel is stood in for by its decision alone: CMP = 1 (INT
// ended above the target, too little skim) exactly when the applied code is
// at or below `cstar`, so a search must end on cstar. Prints one line
// "tb_skim_ctrl: N checks, M failed" at the end; any failure is also an
// "ERROR:" line.
`timescale 1ns / 1ps

module tb_skim_ctrl;
    localparam real TCK = 62500.0;  // ns, 16 kHz
    localparam int  FRAME = 35;
    localparam int  RESET = 1;
    localparam int  STROBE_AT = 33;

    logic clk = 0, rst_n = 0, trim = 0;
    logic rst_int, strobe, half, done;
    logic [14:0] therm;
    logic [3:0] b;
    logic [7:0] code;
    int cstar = 134;
    int ends[6] = '{0, 255, 127, 128, 1, 254};
    logic stuck_en = 0, stuck_val = 0;
    wire cmp = stuck_en ? stuck_val : (int'(code) <= cstar);

    skim_ctrl dut (.clk, .rst_n, .trim, .cmp, .rst_int, .strobe, .therm, .b, .half, .code, .done);

    always #(TCK / 2) clk = ~clk;

    int checks = 0, failed = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failed++;
            $display("ERROR: %s (t = %0t, code %0d, done %0b, half %0b)", what, $time, code, done, half);
        end
    endtask

    // Wait for the start of a frame: the clock edge after which rst_int rises.
    task automatic to_frame_start();
        @(posedge rst_int);
    endtask

    task automatic frames(input int n);
        repeat (n) to_frame_start();
    endtask

    // The thermometer and binary outputs always agree with the code.
    always @(negedge clk) if (rst_n) begin
        for (int i = 0; i < 15; i++)
            if (therm[i] !== (code[7:4] > i)) begin
                failed++; $display("ERROR: therm[%0d] disagrees with code %0d", i, code);
            end
        if (b !== code[3:0]) begin
            failed++; $display("ERROR: b disagrees with code %0d", code);
        end
    end

    // Frame timing: 1 reset cycle, strobe in cycle 33, 35 cycles a frame.
    task automatic check_timing();
        int n_rst = 0, n_stb = 0, at_stb = -1;
        to_frame_start();
        for (int c = 0; c < FRAME; c++) begin
            @(negedge clk);
            if (rst_int) n_rst++;
            if (strobe) begin n_stb++; at_stb = c; end
        end
        check(n_rst == RESET, $sformatf("reset lasts %0d cycle (saw %0d)", RESET, n_rst));
        check(n_stb == 1 && at_stb == STROBE_AT,
              $sformatf("one strobe, in cycle %0d (saw %0d at %0d)", STROBE_AT, n_stb, at_stb));
        @(negedge clk);
        check(rst_int, $sformatf("the next frame starts after %0d cycles", FRAME));
    endtask

    // A rising TRIM held for `cycles` clock cycles, raised mid-frame.
    task automatic pulse_trim(input int cycles);
        repeat (10) @(negedge clk);
        trim = 1;
        repeat (cycles) @(negedge clk);
        trim = 0;
    endtask

    initial begin
        #(3.3 * TCK) rst_n = 1;
        repeat (3) @(negedge clk);
        check(code == 128 && half && !done, "after reset: code 128, half-LSB on, DONE low");
        check_timing();

        // Case 1 (second review, case 1): TRIM held high until DONE and beyond.
        cstar = 134;
        repeat (20) @(negedge clk);
        trim = 1;
        to_frame_start();
        check(code == 128 && !half && !done, "search frame 1 tries 128 with the half-LSB off");
        frames(8);
        check(done && code == 134 && half, $sformatf("search ends on 134 with DONE and the half-LSB on (code %0d)", code));
        frames(3);
        check(done && code == 134 && half, "TRIM still high: no second search, code held");
        trim = 0;
        frames(1);
        check(done && code == 134, "TRIM dropped: nothing changes");

        // Case 1, second part: a re-trim raised and dropped within one frame.
        cstar = 77;
        pulse_trim(6);
        repeat (3) @(negedge clk);
        check(!done, "a re-trim's edge clears DONE at once");
        to_frame_start();
        check(code == 128 && !half && !done, "the re-trim's search starts at the next boundary");
        // A TRIM pulse during the search is ignored.
        pulse_trim(6);
        frames(8);
        check(done && code == 77, $sformatf("the re-trim ends on the new code 77 (code %0d)", code));
        frames(2);
        check(done && code == 77, "a TRIM pulse during a search started no second search");

        // The ends of the range, and a comparator stuck at either level.
        for (int i = 0; i < 6; i++) begin
            cstar = ends[i];
            pulse_trim(3);
            frames(9);
            check(done && code == cstar, $sformatf("search ends on %0d (code %0d)", cstar, code));
        end
        stuck_en = 1;
        stuck_val = 0;
        pulse_trim(3);
        frames(9);
        check(done && code == 0, "CMP stuck at 0 ends on code 0 with DONE");
        stuck_val = 1;
        pulse_trim(3);
        frames(9);
        check(done && code == 255, "CMP stuck at 1 ends on code 255 with DONE");
        stuck_en = 0;

        // RST_N asserts at once, mid-search, and a TRIM held through reset asks for nothing.
        cstar = 200;
        pulse_trim(3);
        frames(3);
        trim = 1;
        #(TCK / 3) rst_n = 0;
        #1 check(rst_int && code == 128 && !done && half, "RST_N asserts at once");
        #(2.2 * TCK) rst_n = 1;
        frames(2);
        check(!done && code == 128 && half, "TRIM high through reset starts no search");
        trim = 0;

        $display("tb_skim_ctrl: %0d checks, %0d failed", checks, failed);
        $finish;
    end

    initial begin
        #(400 * FRAME * TCK);
        $display("ERROR: time-out");
        $display("tb_skim_ctrl: %0d checks, %0d failed", checks, failed + 1);
        $finish;
    end
endmodule
