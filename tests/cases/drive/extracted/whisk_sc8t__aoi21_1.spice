* whisk_sc8t__aoi21_1, ports only
.subckt whisk_sc8t__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
.ends whisk_sc8t__aoi21_1
