* the same two cells with their pins in another order
.subckt sky130_fd_sc_hd__inv_1 Y A VPWR VPB VNB VGND
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 Q D CLK RESET_B VPWR VPB VNB VGND
.ends
