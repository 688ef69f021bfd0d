* whisk_sc8t__nand2_1, ports only
.subckt whisk_sc8t__nand2_1 A B VGND VNB VPB VPWR Y
.ends whisk_sc8t__nand2_1
