// Testbench that times one channel of the bank model on the chan bench's 50 MHz stimulus.
`timescale 1ns / 1ps

module model_chan;

    `include "model_harness.svh"

    // EDGES
    always @(in[0]) $display("%.4f in %b", $realtime, in[0]);
    always @(out[0]) $display("%.4f out %b", $realtime, out[0]);

    // STIMULUS
    // The wake takes 18 CLK cycles from PD, so the pattern starts well after it.
    initial begin
        if (!$value$plusargs("vddl=%f", vddl) || !$value$plusargs("vddh=%f", vddh))
            $fatal(1, "model_chan needs +vddl=V and +vddh=V");
        #100 pd = 1'b0;
        #1900;
        repeat (4) begin
            $display("%.4f energy %.9e", $realtime, dut.e_vddh);
            in[0] = 1'b1;
            #10 in[0] = 1'b0;
            #10;
        end
        $display("%.4f energy %.9e", $realtime, dut.e_vddh);
        $finish;
    end

endmodule
