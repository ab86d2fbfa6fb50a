module seq_small(CLK, RESET_B, D, Q, QB);
  input CLK;
  wire CLK;
  input RESET_B;
  wire RESET_B;
  input D;
  wire D;
  output Q;
  wire Q;
  output QB;
  wire QB;
  wire [1:0] stage;
  (* src = "seq_small.sv:12.5-14.8" *)
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(CLK),
    .D(D),
    .Q(stage[0]),
    .RESET_B(RESET_B)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .RESET_B(RESET_B),
    .CLK(CLK),
    .Q(stage[1]),
    .D(stage[0])
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(Q),
    .Y(QB)
  );
  assign Q = stage[1];
endmodule
