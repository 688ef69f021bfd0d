* lvt: a model that has no width rule

.SUBCKT whisk_sc8t__lvt A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS whisk_sc8t__lvt
