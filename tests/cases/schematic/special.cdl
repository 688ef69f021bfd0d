* special: the 0.42 um devices become the special devices, the long one stays

.SUBCKT whisk_sc8t__special A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
ME_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MC_i A Y A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.00
MP_p Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
.ENDS whisk_sc8t__special
