* dnand2_1: Y = !(A & B & CLK), precharged high while CLK is low

.SUBCKT whisk_sc8t__dnand2_1 A B CLK CLKN VGND VNB VPB VPWR Y
*.PININFO A:I B:I CLK:I CLKN:I VGND:I VNB:I VPB:I VPWR:I Y:O
MR_pA FNA CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
MC_iA A FNA A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.00
MR_pB FNB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
MC_iB B FNB B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.00
MR_n FP CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
ME_nA Y FNA N1 VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2
ME_nB N1 FNB CLKN VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2
MP_p Y FP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
MKE_nA1 FNA Y KA1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_nA2 KA1 Y KA2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_nA3 KA2 Y KA3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_nA4 KA3 Y KA4 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_nA5 KA4 Y KA5 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_nA6 KA5 Y CLKN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_nB1 FNB Y KB1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_nB2 KB1 Y KB2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_nB3 KB2 Y KB3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_nB4 KB3 Y KB4 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_nB5 KB4 Y KB5 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKE_nB6 KB5 Y CLKN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MKP_p FP Y CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
.ENDS whisk_sc8t__dnand2_1
