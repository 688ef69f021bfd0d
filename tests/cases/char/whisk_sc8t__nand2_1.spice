* nand2_1 ports and devices, as signoff extract orders them
.subckt whisk_sc8t__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A net1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 net1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends whisk_sc8t__nand2_1
