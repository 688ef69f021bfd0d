* nand2_1: Y = !(A & B)

.SUBCKT whisk_sc8t__nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A net1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 net1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS whisk_sc8t__nand2_1
