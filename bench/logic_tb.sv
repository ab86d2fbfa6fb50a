// Self-checking testbench of the wake-up sequencer inside the bank model, RTL or mapped netlist.
`timescale 1ns / 1ps

module logic_tb;

    localparam real    PERIOD      = 50.0;  // ns, 20 MHz
    localparam real    FIRST_EDGE  = 25.0;  // ns
    localparam real    BIT_TIME    = 20.0;  // ns, 50 MHz address pattern
    localparam real    SAMPLE      = 10.0;  // ns after a rising edge
    localparam real    CLEAR_DELAY = 5.0;   // ns for an asynchronous clear to reach EN and REL9
    localparam real    GRACE       = 10.0;  // ns for REL to fall through the ninth channel
    localparam real    VDDL_ON     = 1.8;   // V
    localparam real    VDDL_OFF    = 0.6;   // V, under the detector's falling trip
    localparam integer EN_EDGES    = 2;
    localparam integer REL9_EDGES  = EN_EDGES + 16;

    logic [7:0] IN  = '0;
    logic       PD  = 1'b1;
    logic       CLK = 1'b0;
    real        VDDL = 0.0;
    real        VDDH = 5.0;
    wire  [7:0] OUT;

    ls_bank dut (
        .IN,
        .PD,
        .CLK,
        .VDDL,
        .VDDH,
        .OUT
    );

    integer failures = 0;
    integer wakes = 0;
    integer follows = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("logic_tb: FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // CLOCK
    initial begin
        #(FIRST_EDGE - PERIOD / 2);
        forever #(PERIOD / 2) CLK = ~CLK;
    end

    // EXPECTED STATE
    // An unknown PD or VALIDL counts as a clear.
    logic    clear;
    integer  edges = -1;       // rising edges since the clear was released, -1 while it is held
    realtime cleared_at = 0.0;
    realtime last_edge = -PERIOD;
    realtime rel_since = 0.0;
    bit      armed = 0;        // X checks run once the clear has acted

    assign clear = PD !== 1'b0 || dut.VALIDL !== 1'b1;

    always @(clear)
        if (clear) begin
            edges = -1;
            cleared_at = $realtime;
        end else begin
            edges = 0;
        end

    always @(posedge CLK) begin
        last_edge = $realtime;
        if (!clear) edges++;
    end

    always @(dut.REL) rel_since = $realtime;

    function automatic bit waking();
        return clear || edges < REL9_EDGES;
    endfunction

    // CHECKS
    always @(posedge CLK) begin
        #(SAMPLE);
        if (armed) check_levels();
    end

    task automatic check_levels();
        logic expected_en, expected_rel9;
        expected_en = !clear && edges >= EN_EDGES;
        expected_rel9 = !clear && edges >= REL9_EDGES;
        if ($isunknown({dut.EN, dut.REL9, OUT}))
            fail($sformatf("unknown level: EN %b REL9 %b OUT %b", dut.EN, dut.REL9, OUT));
        if (dut.EN !== expected_en)
            fail($sformatf("EN %b, expected %b, %0d edges after the release", dut.EN, expected_en, edges));
        if (dut.REL9 !== expected_rel9)
            fail($sformatf("REL9 %b, expected %b, %0d edges after the release", dut.REL9, expected_rel9, edges));
        if (waking() && $realtime - cleared_at > GRACE && (OUT !== '0 || dut.REL !== 1'b0))
            fail($sformatf("OUT %b and REL %b during the wake", OUT, dut.REL));
        if (!clear && edges == REL9_EDGES && dut.EN === 1'b1 && dut.REL9 === 1'b1) wakes++;
    endtask

    // EN and REL9 move only just after a rising edge, or at once on a clear.
    always @(dut.EN or dut.REL9)
        if (armed) begin
            if ($isunknown({dut.EN, dut.REL9}))
                fail($sformatf("EN %b REL9 %b", dut.EN, dut.REL9));
            else if ($realtime - last_edge >= SAMPLE && !(clear && $realtime - cleared_at <= CLEAR_DELAY))
                fail($sformatf("EN %b REL9 %b moved between clock edges", dut.EN, dut.REL9));
        end

    always @(OUT)
        if (armed) begin
            if ($isunknown(OUT))
                fail($sformatf("OUT %b", OUT));
            else if (OUT !== '0 && waking() && $realtime - cleared_at > GRACE)
                fail($sformatf("OUT %b during the wake", OUT));
        end

    // A clear takes EN and REL9 low at once, whatever the phase of CLK.
    always @(posedge clear) begin
        #(CLEAR_DELAY);
        if (armed && clear && (dut.EN !== 1'b0 || dut.REL9 !== 1'b0))
            fail($sformatf("EN %b REL9 %b %0.1f ns after a clear", dut.EN, dut.REL9, CLEAR_DELAY));
    end

    // ADDRESS PATTERN
    // Once released, every output carries its input bit just before the next bit arrives.
    logic [15:0] lfsr = 16'hace1;

    initial forever begin
        #(BIT_TIME - 1.0);
        if (armed && !waking() && dut.REL === 1'b1 && $realtime - rel_since > BIT_TIME) begin
            if (OUT !== IN) fail($sformatf("OUT %b for IN %b", OUT, IN));
            follows++;
        end
        #1.0;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        IN = lfsr[7:0];
    end

    // STIMULUS
    task automatic at_phase(input real offset);
        @(posedge CLK);
        #(offset);
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(posedge CLK);
    endtask

    task automatic set_clear(input bit from_vddl, input bit level);
        if (from_vddl) VDDL = level ? VDDL_OFF : VDDL_ON;
        else           PD = level;
    endtask

    // Phases keep clear of the sampling point and of the edges themselves.
    real    phases [5] = '{3.0, 17.0, 25.0, 33.0, 46.0};
    integer stages [3] = '{1, 10, REL9_EDGES + 4};   // before, during and after the count
    integer expected_wakes = 1;

    initial begin
        // RESET TEST
        // Every register starts unknown, and PD is high while VDDL rises from 0 V.
        if (!$isunknown(dut.EN) || !$isunknown(dut.REL9))
            fail("the sequencer did not start unknown");
        #(FIRST_EDGE + SAMPLE - 1.0);
        armed = 1;
        for (int step = 1; step <= 200; step++) begin
            #10.0;
            VDDL = VDDL_ON * step / 200.0;
        end
        at_phase(phases[1]);
        PD = 1'b0;
        cycles(REL9_EDGES + 6);

        // CLEARS
        // A PD pulse starts each case with a fresh wake, which the case's own clear then breaks
        // at its stage and phase.
        foreach (phases[p])
            foreach (stages[s])
                for (int from_vddl = 0; from_vddl < 2; from_vddl++) begin
                    at_phase(phases[(p + 1) % 5]);
                    PD = 1'b1;
                    at_phase(phases[(p + 3) % 5]);
                    PD = 1'b0;
                    wait (!clear && edges == stages[s]);
                    #(phases[p]);
                    set_clear(from_vddl, 1'b1);
                    cycles(1 + (p + s) % 3);
                    #(phases[(p + s + 2) % 5]);
                    set_clear(from_vddl, 1'b0);
                    cycles(REL9_EDGES + 6);
                    expected_wakes += stages[s] > REL9_EDGES ? 2 : 1;
                end

        cycles(2);
        if (wakes != expected_wakes) fail($sformatf("%0d wakes completed, expected %0d", wakes, expected_wakes));
        if (follows < 10 * expected_wakes) fail($sformatf("only %0d output checks", follows));
        $display("logic_tb: %0d wakes, %0d output checks", wakes, follows);
        $display("logic_tb: failures = %0d", failures);
        $finish;
    end

endmodule
