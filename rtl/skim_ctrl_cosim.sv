// skim_ctrl_cosim: skim_ctrl with one input vector and one output vector, the
// form in which ngspice's d_cosim (Icarus, simulation = "ivlng") runs it.
// Vector elements follow the SPICE instance's brackets, MSB first:
//   din  = {clk, rst_n, trim, cmp}
//   dout = {done, code[7:0], half, b[3:0], therm[14:0], strobe, rst_int}
`timescale 1ns / 1ps

module skim_ctrl_cosim (
    input  logic [3:0]  din,
    output logic [30:0] dout
);
    logic        rst_int, strobe, half, done;
    logic [14:0] therm;
    logic [3:0]  b;
    logic [7:0]  code;

    skim_ctrl u_ctrl (
        .clk    (din[3]),
        .rst_n  (din[2]),
        .trim   (din[1]),
        .cmp    (din[0]),
        .rst_int(rst_int),
        .strobe (strobe),
        .therm  (therm),
        .b      (b),
        .half   (half),
        .code   (code),
        .done   (done)
    );

    assign dout = {done, code, half, b, therm, strobe, rst_int};
endmodule
