// Real-number model of the eight-channel level-shifter bank, with tables from its extracted cells.
`timescale 1ns / 1ps

module ls_bank (
    input  logic [7:0] IN,
    input  logic       PD,
    input  logic       CLK,
    input  real        VDDL,   // V
    input  real        VDDH,   // V
    output logic [7:0] OUT
);

    parameter real LOAD_FF = 100;

    // The ninth channel drives eight REL inputs of about 7.5 fF (gates and the channel's own
    // wiring, extracted) and 15 fF of bank wiring.
    localparam real REL_LOAD_FF = 75;

    `include "ls_bank_tables.svh"

    // TABLES
    localparam integer TPD_RISE = 0;   // ns
    localparam integer TPD_FALL = 1;   // ns
    localparam integer Q_RISE   = 2;   // C
    localparam integer Q_FALL   = 3;   // C
    localparam integer IDLE_HIGH = 0;  // output high
    localparam integer IDLE_LOW  = 1;  // output low, REL high
    localparam integer IDLE_PD   = 2;  // output held by the keeper
    localparam integer IDLE_DET  = 3;  // detector, VDDL present

    // DETECTOR
    // VALID is set at the rising trip and cleared at the falling trip, and keeps its level between them.
    logic VALID = 1'b0;
    logic VALIDL;
    logic above_rise, below_fall;

    assign above_rise = VDDL >= VTRIP_RISE;
    assign below_fall = VDDL <= VTRIP_FALL;

    always @(posedge above_rise) VALID <= 1'b1;
    always @(posedge below_fall) VALID <= 1'b0;

    assign VALIDL = VALID;

    // SEQUENCER
    logic EN, REL9;

    ls_seq seq (
        .CLK,
        .PD,
        .VALIDL,
        .EN,
        .REL9
    );

    // CHANNEL DELAYS
    real tpd_rise_ns, tpd_fall_ns, rel_rise_ns, rel_fall_ns;

    assign tpd_rise_ns = lookup(TPD_RISE, VDDL, LOAD_FF);
    assign tpd_fall_ns = lookup(TPD_FALL, VDDL, LOAD_FF);
    assign rel_rise_ns = lookup(TPD_RISE, VDDL, REL_LOAD_FF);
    assign rel_fall_ns = lookup(TPD_FALL, VDDL, REL_LOAD_FF);

    // ADDRESS CHANNELS
    // EN low forces every input low, and PD clears EN at once through the sequencer.
    logic [7:0] gated, core;
    logic       REL, core_rel;

    assign gated = IN & {8{EN}};

    for (genvar i = 0; i < 8; i++) begin : channel
        assign #(tpd_rise_ns, tpd_fall_ns) core[i] = gated[i];
    end

    // The keepers hold every output low while REL is low.
    assign OUT = core & {8{REL}};

    // RELEASE CHANNEL
    assign #(rel_rise_ns, rel_fall_ns) core_rel = REL9 & EN;
    assign REL = core_rel & VALID;

    // VDDH ENERGY
    // Each output edge draws its table's charge, which holds the core, the driver and the load.
    // While REL holds an output, its core's edges are not charged.
    real e_vddh = 0.0;   // J
    real i_static = 0.0; // A
    realtime last_update = 0;

    task automatic draw(input real charge);
        e_vddh = e_vddh + charge * VDDH;
    endtask

    task automatic draw_edge(input logic previous, input logic level, input real load_ff);
        if (previous === 1'b0 && level === 1'b1) draw(lookup(Q_RISE, VDDL, load_ff));
        if (previous === 1'b1 && level === 1'b0) draw(lookup(Q_FALL, VDDL, load_ff));
    endtask

    // Every output starts low, where the keepers hold it.
    for (genvar i = 0; i < 8; i++) begin : edge_charge
        logic previous = 1'b0;

        always @(OUT[i]) begin
            draw_edge(previous, OUT[i], LOAD_FF);
            previous = OUT[i];
        end
    end

    logic rel_previous = 1'b0;

    always @(REL) begin
        draw_edge(rel_previous, REL, REL_LOAD_FF);
        rel_previous = REL;
    end

    // Static current of one channel: output high, output low and released, or held by its keeper
    function automatic real channel_current(input logic out, input logic rel);
        if (out === 1'b1) channel_current = static_current(IDLE_HIGH, VDDL);
        else if (rel === 1'b1) channel_current = static_current(IDLE_LOW, VDDL);
        else channel_current = static_current(IDLE_PD, VDDL);
    endfunction

    // The static current is integrated up to each event of the bank, then taken afresh.
    always @(OUT, REL, VALID, EN, CLK, PD, VDDL, VDDH) begin
        e_vddh = e_vddh + i_static * VDDH * ($realtime - last_update) * 1e-9;
        last_update = $realtime;
        i_static = VALID ? static_current(IDLE_DET, VDDL) : I_DET_ABSENT;
        i_static = i_static + channel_current(REL, VALID);
        for (int i = 0; i < 8; i++) i_static = i_static + channel_current(OUT[i], REL);
    end

    // TABLE LOOKUP
    function automatic real entry(input integer figure, input integer k, input integer j);
        case (figure)
            TPD_RISE: entry = tpd_rise_entry(k, j);
            TPD_FALL: entry = tpd_fall_entry(k, j);
            Q_RISE:   entry = q_rise_entry(k, j);
            default:  entry = q_fall_entry(k, j);
        endcase
    endfunction

    // Lower grid index and weight of a value, held at the ends of the grid
    function automatic integer grid_index(input real value, input integer points, input integer axis);
        integer k;
        grid_index = 0;
        for (k = 0; k < points - 1; k = k + 1)
            if (value >= grid_point(axis, k)) grid_index = k;
    endfunction

    function automatic real weight(input real value, input integer k, input integer axis);
        real low, high;
        low = grid_point(axis, k);
        high = grid_point(axis, k + 1);
        weight = (value - low) / (high - low);
        if (weight < 0.0) weight = 0.0;
        if (weight > 1.0) weight = 1.0;
    endfunction

    function automatic real grid_point(input integer axis, input integer k);
        grid_point = axis == 0 ? vddl_point(k) : load_point(k);
    endfunction

    // Bilinear in VDDL and load
    function automatic real lookup(input integer figure, input real vddl, input real load_ff);
        integer k, j;
        real u, v;
        k = grid_index(vddl, VDDL_POINTS, 0);
        j = grid_index(load_ff, LOAD_POINTS, 1);
        u = weight(vddl, k, 0);
        v = weight(load_ff, j, 1);
        lookup = (1.0 - u) * (1.0 - v) * entry(figure, k, j) + u * (1.0 - v) * entry(figure, k + 1, j)
               + (1.0 - u) * v * entry(figure, k, j + 1) + u * v * entry(figure, k + 1, j + 1);
    endfunction

    function automatic real idle_entry(input integer state, input integer k);
        case (state)
            IDLE_HIGH: idle_entry = i_high_entry(k);
            IDLE_LOW:  idle_entry = i_low_entry(k);
            IDLE_PD:   idle_entry = i_pd_entry(k);
            default:   idle_entry = i_det_entry(k);
        endcase
    endfunction

    // Linear in VDDL
    function automatic real static_current(input integer state, input real vddl);
        integer k;
        real u;
        k = grid_index(vddl, VDDL_POINTS, 0);
        u = weight(vddl, k, 0);
        static_current = (1.0 - u) * idle_entry(state, k) + u * idle_entry(state, k + 1);
    endfunction

endmodule
