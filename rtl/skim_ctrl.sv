// skim_ctrl: frame sequencer and successive-approximation trim search of the
// skimming readout channel. A frame is 35 cycles of the 16 kHz clock (reset 1,
// integrate 32 = 2.000 ms, strobe 1, decide 1); a rising TRIM edge starts
// eight search frames, MSB first, with the half-LSB leg off, and DONE rises
// with the kept code and the half-LSB leg on. The datasheet's section
// "Timing" sets out the frame, TRIM's handling and RST_N.
`timescale 1ns / 1ps

module skim_ctrl (
    input  logic        clk,      // 16 kHz frame clock (62.5 us)
    input  logic        rst_n,    // asynchronous assert, clocked release
    input  logic        trim,     // level from the pad; its rising edge asks for a search
    input  logic        cmp,      // comparator: 1 when V(INT) > VTGT at the strobe
    output logic        rst_int,  // 1: the integrator's reset switch is closed (registered)
    output logic        strobe,   // 1: the comparator evaluates (registered)
    output logic [14:0] therm,    // upper nibble, thermometer: therm[i] = (code[7:4] > i)
    output logic [3:0]  b,        // lower nibble, binary, to the divided leg
    output logic        half,     // half-LSB leg: off in search frames, on in run frames
    output logic [7:0]  code,     // the code applied to the array
    output logic        done      // 1 from the end of a search until the next TRIM edge
);
    localparam int RESET_CYCLES = 1;   // 62.5 us: the code settles, INT reaches VRST
    localparam int INTEG_CYCLES = 32;  // 2.000 ms
    localparam int FRAME_CYCLES = RESET_CYCLES + INTEG_CYCLES + 2;  // + strobe + decide
    localparam int STROBE_CYCLE = RESET_CYCLES + INTEG_CYCLES;      // 33
    localparam int DECIDE_CYCLE = STROBE_CYCLE + 1;                 // 34

    // Reset release synchroniser: asserts with rst_n, releases two edges later.
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_ok = rst_sync[1];

    // TRIM synchroniser and edge detector.
    logic [2:0] trim_sync;
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) trim_sync <= 3'b111;  // a TRIM held high through reset is no request
        else         trim_sync <= {trim_sync[1:0], trim};
    wire trim_rise = trim_sync[1] & ~trim_sync[2];

    logic [7:0] cyc;        // cycle within the frame, 0 .. FRAME_CYCLES-1
    logic       searching;  // a search frame is running
    logic [2:0] bit_i;      // the bit on trial in this search frame
    logic       trim_req;   // a TRIM edge waiting for the next frame boundary

    wire boundary = (cyc == 8'(DECIDE_CYCLE));

    // The code after this frame's decision: the trial bit kept on CMP = 1.
    wire [7:0] trial_bit = 8'b1 << bit_i;
    wire [7:0] decided   = cmp ? code : (code & ~trial_bit);

    // The next cycle count and the code that the next edge applies.
    wire [7:0] cyc_next = boundary ? 8'd0 : cyc + 8'd1;

    always_ff @(posedge clk or negedge rst_ok) begin
        if (!rst_ok) begin
            cyc       <= '0;
            searching <= 1'b0;
            bit_i     <= 3'd7;
            code      <= 8'd128;
            half      <= 1'b1;
            done      <= 1'b0;
            trim_req  <= 1'b0;
            rst_int   <= 1'b1;
            strobe    <= 1'b0;
        end else begin
            cyc     <= cyc_next;
            rst_int <= (cyc_next < 8'(RESET_CYCLES));
            strobe  <= (cyc_next == 8'(STROBE_CYCLE));

            // A TRIM edge outside a search is latched and clears DONE at once.
            if (trim_rise && !searching) begin
                trim_req <= 1'b1;
                done     <= 1'b0;
            end

            if (boundary) begin
                if (searching) begin
                    if (bit_i == 3'd0) begin
                        searching <= 1'b0;
                        code      <= decided;
                        half      <= 1'b1;
                        done      <= 1'b1;
                    end else begin
                        bit_i <= bit_i - 3'd1;
                        code  <= decided | (trial_bit >> 1);
                    end
                end else if (trim_req || trim_rise) begin
                    searching <= 1'b1;
                    trim_req  <= 1'b0;
                    bit_i     <= 3'd7;
                    code      <= 8'd128;
                    half      <= 1'b0;
                    done      <= 1'b0;
                end
            end
        end
    end

    // The array's controls follow the code register, which changes only at a
    // frame boundary, while the reset switch is closed.
    assign b = code[3:0];
    for (genvar i = 0; i < 15; i++) begin : g_therm
        assign therm[i] = (code[7:4] > 4'(i));
    end
endmodule
