* dinv_1: Y = !(A & CLK), precharged high while CLK is low

.SUBCKT whisk_sc8t__dinv_1 A CLK CLKN VGND VNB VPB VPWR Y
*.PININFO A:I CLK:I CLKN:I VGND:I VNB:I VPB:I VPWR:I Y:O
MR_p FN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
MR_n FP CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2
MC_i A FN A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.00
ME_n Y FN CLKN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MP_p Y FP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
MKE_n1 FN Y K1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_n2 K1 Y K2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_n3 K2 Y K3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_n4 K3 Y CLKN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKP_p FP Y CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
.ENDS whisk_sc8t__dinv_1
