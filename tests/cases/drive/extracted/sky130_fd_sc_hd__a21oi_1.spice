* sky130_fd_sc_hd__a21oi_1, ports only
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__a21oi_1
