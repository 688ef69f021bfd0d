# Dense template: 2.38 um rows for the retargeted cells (lengths in um)
#
# The gap between the bands and every margin of sc8t are kept, and the 0.34 um
# comes out of the bands. Edges that sit in the gap move down with the top of
# the nMOS band by 0.12, and edges at the top of the row move down by 0.34.

set template {
    name            sc7t
    library         whisk_sc7t
    grid            0.005
    width_grid      0.01
    site            unit7t
    site_width      0.46
    row_height      2.38
    track_pitch     0.34
    pin_x0          0.23
    pin_y0          0.17
    rail_met1       0.34
    rail_li1        0.17
    nband           {0.235 0.765}
    pband           {1.365 2.145}
    nwell           {1.185 2.57}
    well_overhang   0.19
    nsdm            {-0.19 0.895}
    psdm            {1.235 2.57}
    hvtp            {1.13 2.38}
    npc             {0.855 1.225}
    nmos            nfet_01v8
    pmos            pfet_01v8_hvt
    nmos_layer      scnmos
    pmos_layer      scpmoshvt
}
