* pfet_01v8_hvt at W 0.42, L 0.5 has a negative Pclm at ss

.SUBCKT hvt A VPB VPWR Y
*.PININFO A:I VPB:I VPWR:I Y:O
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
.ENDS hvt
