* aoi21_1: Y = !((A1 & A2) | B1)

.SUBCKT whisk_sc8t__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A1 net1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 net1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 net2 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MP1 net2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MP2 Y B1 net2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS whisk_sc8t__aoi21_1
