// channel_model: behavioural model of the skimming channel around skim_ctrl,
// for the logic's Icarus benches (the equations of model/channel.py with a
// constant detector current and an ideal array).
//
// The array's skim is read from the controls that the logic drives, not from
// its code: 42 nA fixed, one 1 nA unary unit for each set therm[i], the
// divided binary legs 500 / 250 / 125 / 62.5 pA on b[3:0], and 31.25 pA on the
// half-LSB leg:
//     I_skim = 42 nA + 1 nA x (set bits of therm) + 62.5 pA x b + 31.25 pA x half
// which is 42 nA + code x 62.5 pA (+ 31.25 pA) when the controls follow the
// code. The node INT is held at V_rst while the reset switch is closed and
// otherwise integrates, one step for each clock cycle:
//     C dV/dt = I_det - I_skim,   V_end = V_rst - (I_skim - I_det) T / C
// with T = 32 cycles of 62.5 us = 2.000 ms and C = 2 pF. The comparator
// takes V(INT) at the strobe's rising edge and keeps its decision until the
// next strobe (the SR latch): CMP = 1 when V(INT) > V_tgt + offset (offset
// referred to INT, of either sign). Before the first strobe the latch holds
// no decision, so CMP is unknown (X).
//
// Units: mV and pA. One cycle moves the node by I x 62.5 us / 2 pF =
// I / 32 mV per pA, so with currents in multiples of 1/64 pA every step and
// every end voltage is exact in binary floating point, and a pedestal set to
// land exactly on a comparator threshold does so in the sum and in the closed
// form alike.
`timescale 1ns / 1ps

module channel_model (
    input  logic        clk,
    input  logic        rst_int,
    input  logic        strobe,
    input  logic [14:0] therm,
    input  logic [3:0]  b,
    input  logic        half,
    output logic        cmp
);
    localparam real T_CYCLE_US   = 62.5;     // 16 kHz clock
    localparam int  INTEG_CYCLES = 32;       // 2.000 ms of integration a frame
    localparam real C_INT_PF     = 2.0;      // the MIM integrator
    localparam real DV_PER_PA    = T_CYCLE_US / C_INT_PF / 1000.0;  // mV per pA per cycle: exactly 1/32
    localparam real V_RST_MV     = 1400.0;   // reset level (reset_ref)
    localparam real V_TGT_MV     = 1000.0;   // the target on VTGT
    localparam real I_FIXED_PA   = 42000.0;  // the fixed leg
    localparam real I_UNARY_PA   = 1000.0;   // one thermometer unit: 16 LSB
    localparam real I_LSB_PA     = 62.5;
    localparam real I_HALF_PA    = 31.25;

    // Set by the bench: the pedestal (the detector current) and the
    // comparator's offset at INT.
    real i_det_pa  = 50000.0;
    real offset_mv = 0.0;

    real v_int_mv    = V_RST_MV;  // the node now
    real v_strobe_mv = 0.0;       // the node at the last strobe
    int  cycles_integrated = 0;   // cycles since the reset switch opened
    int  cycles_at_strobe  = 0;
    int  strobes = 0;
    bit  unknown_controls = 0;    // an array control was X or Z while the node integrated

    initial cmp = 1'bx;

    // The skim from the array's controls; NaN-free: unknown controls are
    // flagged and count as off.
    function automatic real i_skim_pa();
        real i = I_FIXED_PA;
        for (int k = 0; k < 15; k++) if (therm[k] === 1'b1) i += I_UNARY_PA;
        for (int k = 0; k < 4; k++)  if (b[k] === 1'b1) i += I_LSB_PA * (1 << k);
        if (half === 1'b1) i += I_HALF_PA;
        return i;
    endfunction

    // The closed form of one frame's end voltage (the bench's expected codes
    // use it; the node above integrates cycle by cycle).
    function automatic real v_end_mv(input int code, input int half_on, input real i_det);
        return V_RST_MV - (I_FIXED_PA + code * I_LSB_PA + half_on * I_HALF_PA - i_det)
                          * DV_PER_PA * INTEG_CYCLES;
    endfunction

    function automatic real threshold_mv();
        return V_TGT_MV + offset_mv;
    endfunction

    always @(negedge clk) begin
        if (rst_int === 1'b1) begin
            v_int_mv = V_RST_MV;
            cycles_integrated = 0;
        end else begin
            if ($isunknown({rst_int, therm, b, half})) unknown_controls = 1;
            v_int_mv = v_int_mv - (i_skim_pa() - i_det_pa) * DV_PER_PA;
            cycles_integrated++;
        end
    end

    always @(posedge strobe) begin
        v_strobe_mv = v_int_mv;
        cycles_at_strobe = cycles_integrated;
        strobes++;
        cmp = (v_int_mv > threshold_mv());
    end
endmodule
