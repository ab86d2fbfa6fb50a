.subckt seq_small CLK RESET_B D Q QB VPWR VGND VPB VNB
X_1_ CLK D RESET_B VGND VNB VPB VPWR stage_0 sky130_fd_sc_hd__dfrtp_1
X_2_ CLK stage_0 RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_1
X_3_ Q VGND VNB VPB VPWR QB sky130_fd_sc_hd__inv_1
.ends seq_small
