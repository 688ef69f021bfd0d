* whisk_sc8t__inv_1, ports only
.subckt whisk_sc8t__inv_1 A VGND VNB VPB VPWR Y
.ends whisk_sc8t__inv_1
