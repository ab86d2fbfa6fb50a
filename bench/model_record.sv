// Testbench that runs a long random address record with random power-downs through the bank model.
`timescale 1ns / 1ps

module model_record;

    localparam real PERIOD_NS = 20.0;  // 50 MHz address
    localparam real STROBE_NS = 9.0;   // after each address edge
    localparam real GUARD_NS  = 6.0;   // after a PD rise or a release
    localparam int  WAKE_EDGES = 18;   // two synchroniser stages and 16 counts

    `include "model_harness.svh"

    // EXPECTED RELEASE
    // The bank follows its inputs from the 18th rising CLK edge after PD falls.
    int      wake_edges = 0;
    realtime pd_rise = 0;
    realtime release_at = 0;

    always @(posedge pd) begin
        wake_edges = 0;
        pd_rise = $realtime;
    end

    always @(posedge clk)
        if (!pd && wake_edges < WAKE_EDGES) begin
            wake_edges++;
            if (wake_edges == WAKE_EDGES) release_at = $realtime;
        end

    // POWER-DOWN
    // PD rises at any phase and falls at least 4 ns before a rising CLK edge, so the wake is
    // exactly 18 edges long.
    int pd_seed = 7;
    int episodes = 0;

    function automatic real pick(input real low, input real high);
        pick = low + (high - low) * ($unsigned($random(pd_seed)) % 1000000) / 1000000.0;
    endfunction

    initial begin
        #200 pd = 1'b0;
        forever begin
            #(pick(200.0, 6000.0)) pd = 1'b1;
            episodes++;
            #(pick(5.0, 2000.0));
            @(posedge clk) #(pick(1.0, 46.0)) pd = 1'b0;
        end
    end

    // ADDRESS RECORD
    int cycles = 20000;
    int address_seed = 1;
    int checks = 0;
    int skipped = 0;
    int failures = 0;
    logic [7:0] expected;

    initial begin
        if (!$value$plusargs("vddl=%f", vddl) || !$value$plusargs("vddh=%f", vddh))
            $fatal(1, "model_record needs +vddl=V and +vddh=V");
        void'($value$plusargs("cycles=%d", cycles));

        #2000;
        repeat (cycles) begin
            in = $random(address_seed);
            #(STROBE_NS);

            // Strobes just after a PD rise or a release may see either level.
            if (($realtime - pd_rise < GUARD_NS && pd) ||
                (wake_edges == WAKE_EDGES && $realtime - release_at < GUARD_NS)) begin
                skipped += 8;
            end else begin
                expected = (!pd && wake_edges == WAKE_EDGES) ? in : 8'h00;
                checks += 8;
                if (out !== expected && failures < 10)
                    $display("%.3f ns: OUT %b, expected %b (IN %b, PD %b)", $realtime, out, expected, in, pd);
                for (int i = 0; i < 8; i++)
                    if (out[i] !== expected[i]) failures++;
            end
            #(PERIOD_NS - STROBE_NS);
        end

        $display("cycles = %0d", cycles);
        $display("pd_episodes = %0d", episodes);
        $display("checked_bits = %0d", checks);
        $display("skipped_bits = %0d", skipped);
        $display("failed_bits = %0d", failures);
        $display("e_vddh_nj = %.6f", dut.e_vddh * 1e9);
        $display("p_vddh_uw = %.4f", dut.e_vddh / ($realtime * 1e-9) * 1e6);
        $finish;
    end

endmodule
