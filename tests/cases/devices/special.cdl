* special_nfet_01v8 is binned for L 0.15 to 0.18 only

.SUBCKT special A B VGND VNB Y
*.PININFO A:I B:I VGND:I VNB:I Y:O
MN0 Y A net1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MN1 net1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.5
.ENDS special
