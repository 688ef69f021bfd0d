source [file join $::env(PLATFORM_DIR) template.tcl]

# SUPPLY NETS
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND

# CORE GRID
# Straps at about half the pitch that hd uses, so that a test block of
# some 20 um still gets a pair on each layer
define_pdn_grid -name core -voltage_domains CORE -pins met5
add_pdn_stripe -grid core -layer met1 -width [dict get $template rail_met1] -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.8 -offset 3.45
add_pdn_stripe -grid core -layer met5 -width 1.6 -pitch 13.6 -offset 3.4
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
