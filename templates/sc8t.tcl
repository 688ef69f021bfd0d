# Source template: 2.72 um rows that abut sky130_fd_sc_hd (lengths in um)

set template {
    name            sc8t
    library         whisk_sc8t
    grid            0.005
    width_grid      0.01
    site            unithd
    site_width      0.46
    row_height      2.72
    track_pitch     0.34
    pin_x0          0.23
    pin_y0          0.17
    rail_met1       0.48
    rail_li1        0.17
    nband           {0.235 0.885}
    pband           {1.485 2.485}
    nwell           {1.305 2.91}
    well_overhang   0.19
    nsdm            {-0.19 1.015}
    psdm            {1.355 2.91}
    hvtp            {1.25 2.72}
    npc             {0.975 1.345}
    nmos            nfet_01v8
    pmos            pfet_01v8_hvt
    nmos_layer      scnmos
    pmos_layer      scpmoshvt
}
