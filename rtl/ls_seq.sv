// Wake-up sequencer that releases the keepers 16 clock cycles after enabling the inputs.
module ls_seq (
    input  logic CLK,
    input  logic PD,
    input  logic VALIDL,
    output logic EN,
    output logic REL9
);

    logic       clear_n;
    logic [1:0] sync;
    logic [4:0] count;

    assign clear_n = VALIDL & ~PD;

    // RELEASE SYNCHRONISER
    // The first stage samples clear_n instead of a constant one, so the netlist needs no tie cell.
    always_ff @(posedge CLK or negedge clear_n)
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], clear_n};

    assign EN = sync[1];

    // RELEASE COUNT
    // The count stops at 16 and REL9 is its top bit, so REL9 stays high until the next clear.
    always_ff @(posedge CLK or negedge clear_n)
        if (!clear_n)             count <= '0;
        else if (EN && !count[4]) count <= count + 5'd1;

    assign REL9 = count[4];

endmodule
