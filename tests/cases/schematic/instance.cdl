* instance: a kit FET placed as a subcircuit, which would keep its width

.SUBCKT whisk_sc8t__instance A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS whisk_sc8t__instance
