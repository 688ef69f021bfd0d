* sky130_fd_sc_hd__inv_1, ports only
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__inv_1
