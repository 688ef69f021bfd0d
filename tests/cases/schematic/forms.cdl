* forms: sizes in metres and Magic's scale, spaces around =, a continuation,
* lower-case keywords and an .ends without a name

.subckt whisk_sc8t__forms A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650n l=150n
mn1 Y A VGND VNB nfet_01v8 w = 0.65 l = 0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
* a comment between a line and its continuation
+ w=1000000u l=150000u
.ends
