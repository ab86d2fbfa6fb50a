// BANK MODEL UNDER TEST
// Inputs low, PD high and no supplies until the testbench sets them; CLK at 20 MHz.
logic [7:0] in = '0;
logic       pd = 1'b1;
logic       clk = 1'b0;
real        vddl = 0.0;
real        vddh = 0.0;
wire  [7:0] out;

ls_bank #(.LOAD_FF(100)) dut (
    .IN(in),
    .PD(pd),
    .CLK(clk),
    .VDDL(vddl),
    .VDDH(vddh),
    .OUT(out)
);

always #25 clk = ~clk;
