* the ways sizes and parameters are written

.SUBCKT units A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420n l=150n
MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u m=2
MN3 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
M1004 Y A VGND VNB nfet_01v8 w=650000u l=150000u
+ ad=1.8525e+11p pd=1.87e+06u as=0p ps=0u
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w = 1.68 l = 0.15 nf = 2
* a comment between a line and its continuation
+ ad=0.2 as=0.2
X0 Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.1 pd=1.2 w=0.36 l=0.15
X1 A Y VGND VNB VPB VPWR inverter
.ENDS units
