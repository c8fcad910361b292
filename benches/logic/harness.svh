// harness: the logic under test and the behavioural channel around it, and
// the 16 kHz clock, shared by the logic bench and the reset test. The
// including module declares clk, rst_n, trim and TCK (ns).
logic rst_int, strobe, half, done, cmp;
logic [14:0] therm;
logic [3:0]  b;
logic [7:0]  code;

skim_ctrl dut (.clk, .rst_n, .trim, .cmp, .rst_int, .strobe, .therm, .b, .half, .code, .done);
channel_model ch (.clk, .rst_int, .strobe, .therm, .b, .half, .cmp);

always #(TCK / 2) clk = ~clk;
