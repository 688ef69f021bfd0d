* fingers: each device ruled on one finger, then times nf

.SUBCKT whisk_sc8t__fingers A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15 nf=2
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2
MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=1.00 nf=3
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.00 l=0.15 nf=2
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 nf=1
.ENDS whisk_sc8t__fingers
