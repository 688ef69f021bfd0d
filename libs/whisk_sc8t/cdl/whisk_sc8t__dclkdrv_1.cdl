* dclkdrv_1: Y = !A, drives CLKN of the domino cells from CLK

.SUBCKT whisk_sc8t__dclkdrv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.60 l=0.15 nf=4
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
.ENDS whisk_sc8t__dclkdrv_1
