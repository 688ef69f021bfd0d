source [file join $::env(PLATFORM_DIR) template.tcl]
set pitch [dict get $template track_pitch]

# SIGNAL TRACKS OF THE CELL GRID
make_tracks li1 \
    -x_offset [dict get $template pin_x0] -x_pitch [dict get $template site_width] \
    -y_offset [dict get $template pin_y0] -y_pitch $pitch
make_tracks met1 \
    -x_offset [expr {$pitch / 2}] -x_pitch $pitch \
    -y_offset [dict get $template pin_y0] -y_pitch $pitch

# UPPER LAYERS, AT THE TECHNOLOGY LEF'S PITCH AND OFFSET
foreach layer {met2 met3 met4 met5} {
    make_tracks $layer
}
