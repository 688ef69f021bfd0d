* the bulk node of MN0 is missing

.SUBCKT garbled A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS garbled
