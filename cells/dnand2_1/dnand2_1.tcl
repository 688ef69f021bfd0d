# dnand2_1: Y = !(A & B & CLK), domino, twenty-nine sites

set length 0.15
set n_width 0.52
set p_width 0.54
set cap_width 0.65
set cap_length 2.00

namespace eval ::dnand2 {}

proc ::dnand2::um {value} {
    return [format %.3f $value]
}

proc ::dnand2::rule {name} {
    return [::whisk::paint::rule $name]
}

# A poly contact on a pad of its own, the pad long in y. The li1 pad
# encloses the contact at its ends in x or y. Magic grows NPC around a
# contact off the npc band.
proc ::dnand2::poly_contact {x y {enclose x}} {
    set size [rule licon.1]
    set x2 [um [expr {$x + $size}]]
    set y2 [um [expr {$y + $size}]]
    set side [rule licon.8]
    set end [rule licon.8a]
    ::whisk::paint::rect poly [um [expr {$x - $side}]] [um [expr {$y - $end}]] \
        [um [expr {$x2 + $side}]] [um [expr {$y2 + $end}]]
    ::whisk::paint::rect polycont $x $y $x2 $y2
    set li [rule li.5]
    if {$enclose eq "y"} {
        return [::whisk::paint::li $x [um [expr {$y - $li}]] $x2 [um [expr {$y2 + $li}]] "poly contact at $x"]
    }
    return [::whisk::paint::li [um [expr {$x - $li}]] $y [um [expr {$x2 + $li}]] $y2 "poly contact at $x"]
}

# A pMOS lying across the band: drain contact at the bottom, gate across the
# middle, source contact at the top with its li1 up to reach. Returns the
# diffusion, the gate poly and the two li1 pads.
proc ::dnand2::cross_pfet {name x y width length reach} {
    set size [rule licon.1]
    set end [rule licon.5a]
    set gap [rule licon.11]
    set li [rule li.5]
    set x2 [um [expr {$x + $width}]]
    set top [um [expr {$y + 2 * ($end + $size + $gap) + $length}]]
    set diff [::whisk::paint::diffusion p $x $x2 [um [expr {$top - $y}]] $y]
    set gate_y [um [expr {$y + $end + $size + $gap}]]
    set gate_y2 [um [expr {$gate_y + $length}]]
    set overhang [rule poly.8]
    set gate [::whisk::paint::rect poly [um [expr {$x - $overhang}]] $gate_y [um [expr {$x2 + $overhang}]] $gate_y2]
    ::whisk::paint::rect [::whisk::paint::get pmos_layer] $x $gate_y $x2 $gate_y2
    ::whisk::paint::device $name [um [expr {$x + ($width - $length) / 2.0}]] $length [list $x $gate_y $x2 $gate_y2]

    set cx [::whisk::paint::snap_down [expr {$x + ($width - $size) / 2.0}]]
    set cx2 [um [expr {$cx + $size}]]
    set drain_y [um [expr {$y + $end}]]
    set drain_y2 [um [expr {$drain_y + $size}]]
    ::whisk::paint::rect pdiffc $cx $drain_y $cx2 $drain_y2
    set drain [::whisk::paint::li [um [expr {$cx - $li}]] $drain_y [um [expr {$cx2 + $li}]] $drain_y2 "$name drain"]
    set source_y [um [expr {$top - $end - $size}]]
    ::whisk::paint::rect pdiffc $cx $source_y $cx2 [um [expr {$source_y + $size}]]
    set source [::whisk::paint::li $cx [um [expr {$source_y - $li}]] $cx2 $reach "$name source"]
    return [list $diff $gate $drain $source]
}

# The pin grid point at or right of x, and the li1 edge that leaves room for
# an mcon centred on a grid point
proc ::dnand2::grid_x {x} {
    set x0 [::whisk::paint::get pin_x0]
    set pitch [::whisk::paint::get site_width]
    return [um [expr {$x0 + ceil(($x - $x0) / $pitch - 1e-6) * $pitch}]]
}

proc ::dnand2::grid_y {index} {
    return [um [expr {[::whisk::paint::get pin_y0] + $index * [::whisk::paint::get track_pitch]}]]
}

proc ::dnand2::mcon_edge {point sign} {
    return [um [expr {$point + $sign * [rule ct.1] / 2.0}]]
}

whisk::paint::begin dnand2_1 29
whisk::paint::rails
whisk::paint::wells

# HEIGHTS
# Gate contacts in the npc band sit at level P, where Y joins the
# evaluation stack to both keeper bars. A VPWR shield runs above that link
# and FNA and FNB above the shield. CLK runs on metal1 near the top and Y
# takes a poly bar over the top to P_p and KP_p on the left.
set contact [::dnand2::rule licon.1]
set wire [::dnand2::rule li.1]
set space [::dnand2::rule li.3]
set enclosure [::dnand2::rule li.5]
set height [whisk::paint::get row_height]
set pdiff_space 0.235                  ;# poly licon to p diffusion, licon.9 with psdm.5a
set metal_width [::dnand2::rule m1.1]
set metal_space [::dnand2::rule m1.2]
set metal_side [::dnand2::rule m1.4]
set metal_end [::dnand2::rule m1.5]
lassign [whisk::paint::get nband] n_low n_high
set p_low [lindex [whisk::paint::get pband] 0]
set npc_low [lindex [whisk::paint::get npc] 0]

set level_p [::dnand2::um [expr {$npc_low + [::dnand2::rule npc.4]}]]
set level_p_top [::dnand2::um [expr {$level_p + $contact}]]
set shield_y [::dnand2::um [expr {$level_p_top + $space}]]
set shield_top [::dnand2::um [expr {$shield_y + $wire}]]
set route_y [::dnand2::um [expr {$shield_top + $space}]]
set route_top [::dnand2::um [expr {$route_y + $wire}]]
set run_y [::dnand2::um [expr {$n_high - $n_width}]]
set low_y [::dnand2::um [expr {$run_y + [::dnand2::rule licon.5c]}]]
set low_li [::dnand2::um [expr {$low_y + $contact + $enclosure}]]
set bar_y [::dnand2::um [expr {$n_high + [::dnand2::rule poly.4]}]]
set bar_top [::dnand2::um [expr {$bar_y + $length}]]
set p_top [::dnand2::um [expr {$p_low + $p_width}]]
set strap_y [::dnand2::um [expr {[whisk::paint::get rail_met1] / 2.0 + $metal_space}]]
set strap_top [::dnand2::um [expr {$strap_y + $metal_width}]]
set clk_top [::dnand2::um [expr {$height - [whisk::paint::get rail_met1] / 2.0 - $metal_space}]]
set clk_y [::dnand2::um [expr {$clk_top - $metal_side - $contact}]]
set clk_li_top [::dnand2::um [expr {$clk_y + $contact}]]
# Poly stays half of poly.2 inside the cell edge, for the row above
set y_bar_top [::dnand2::um [expr {$height - [::dnand2::rule poly.2] / 2.0}]]
set y_bar_y [::dnand2::um [expr {$y_bar_top - $length}]]

# NMOS RUNS
# R_n, C_iA, the long run and C_iB from the left. The long run sits at the
# top of the band, so E_nA's fingers can join under it.
lassign [whisk::paint::columns 0.135 $length {c g c}] rn_left rn_vgnd rn_gate_x rn_fp rn_right
set rn_diff [whisk::paint::diffusion n $rn_left $rn_right $n_width]
set ca_x0 [::dnand2::um [expr {$rn_right + [::dnand2::rule diff/tap.3]}]]
lassign [whisk::paint::columns $ca_x0 $cap_length {c g c}] ca_left ca_a1 ca_gate_x ca_a2 ca_right
set ca_diff [whisk::paint::diffusion n $ca_left $ca_right $cap_width]

# FNA, six keeper gates, CLKN, E_nB, N1, E_nA, Y, E_nA, N1, E_nB, CLKN, six
# keeper gates and FNB
set big_x0 [::dnand2::um [expr {$ca_right + [::dnand2::rule diff/tap.3]}]]
set columns [whisk::paint::columns $big_x0 $length {c g g g g g g c g c g c g c g c g g g g g g c}]
lassign $columns left fna_end ka_1 ka_2 ka_3 ka_4 ka_5 ka_6 clkn_left fnb_left_x n1_left \
    fna_left_x y_x fna_right_x n1_right fnb_right_x clkn_right kb_6 kb_5 kb_4 kb_3 kb_2 kb_1 \
    fnb_end right
set big [::whisk::paint::diffusion n $left $right $n_width $run_y]

set cb_x0 [::dnand2::um [expr {$right + [::dnand2::rule diff/tap.3]}]]
lassign [whisk::paint::columns $cb_x0 $cap_length {c g c}] cb_left cb_b1 cb_gate_x cb_b2 cb_right
set cb_diff [whisk::paint::diffusion n $cb_left $cb_right $cap_width]

# PMOS RUNS
# P_p sits low in the band over R_n. Its gate contact at level P clears
# R_n's CLKN pad on the left and C_iA's gate on the right.
set pp_fp_x [::dnand2::um [expr {$rn_gate_x + $length + [::dnand2::rule poly.2] + [::dnand2::rule licon.8]}]]
set pp_gate_x [::dnand2::um [expr {$pp_fp_x + ($contact - $length) / 2.0}]]
set pp_x0 [::dnand2::um [expr {$pp_gate_x - [::dnand2::rule licon.11] - $contact - [::dnand2::rule licon.5a]}]]
lassign [whisk::paint::columns $pp_x0 $length {c g c}] pp_left pp_vpwr pp_gate_x pp_y pp_right
set pp_diff [::whisk::paint::diffusion p $pp_left $pp_right $p_width $p_low]

# The Y contact over the end of P_p's drain stands poly.2 clear of P_p's
# gate, and KP_p, lying across the band with its FP drain at the bottom,
# stands clear of that contact
set y_top_x [::dnand2::um [expr {$pp_gate_x + $length + [::dnand2::rule poly.2] + [::dnand2::rule licon.8]}]]
set y_top_y [::dnand2::um [expr {$p_top + $pdiff_space}]]
set kp_x0 [::dnand2::um [expr {$y_top_x + $contact + $pdiff_space}]]
lassign [::dnand2::cross_pfet MKP_p $kp_x0 $p_low $p_width $length $clk_li_top] kp_diff kp_gate kp_drain kp_source

# R_pA and R_pB lie across the band on the FNA and FNB routes, drain on the
# route, source up to VPWR and gate out to a CLK contact at the side. R_pA
# stands clear of keeper gate KE_nA1, which rises to the Y bar, and R_pB's
# CLK contact clear of the FNB contact.
set fna_contact_x [::dnand2::um [expr {$fna_left_x + ($length - $contact) / 2.0}]]
set fnb_contact_x [::dnand2::um [expr {$fnb_right_x + ($length - $contact) / 2.0}]]
set rp_y [::dnand2::um [expr {$route_y - [::dnand2::rule licon.5a]}]]
set ra_x0 [::dnand2::um [expr {$ka_1 + $length + [::dnand2::rule poly.2] + [::dnand2::rule poly.8]}]]
lassign [::dnand2::cross_pfet MR_pA $ra_x0 $rp_y $p_width $length $height] ra_diff ra_gate ra_drain ra_source
set ra_clk_x [::dnand2::um [expr {[lindex $ra_diff 2] + $pdiff_space}]]
set rb_clk_x [::dnand2::um [expr {$fnb_contact_x + $contact + 2 * [::dnand2::rule licon.8] + [::dnand2::rule poly.2]}]]
set rb_x0 [::dnand2::um [expr {$rb_clk_x + $contact + $pdiff_space}]]
lassign [::dnand2::cross_pfet MR_pB $rb_x0 $rp_y $p_width $length $height] rb_diff rb_gate rb_drain rb_source

# GATES
set cap_top [::dnand2::um [expr {$n_high + [::dnand2::rule poly.8]}]]
set rn_gate [whisk::paint::band_gate $rn_gate_x $length $rn_diff $level_p_top]
whisk::paint::band_gate $ca_gate_x $cap_length $ca_diff $cap_top
whisk::paint::band_gate $cb_gate_x $cap_length $cb_diff $cap_top
whisk::paint::band_gate $pp_gate_x $length $pp_diff $level_p_top

# Each keeper stack joins in a bar just above the run
foreach x [list $ka_1 $ka_2 $ka_3 $ka_4 $ka_5 $ka_6 $kb_6 $kb_5 $kb_4 $kb_3 $kb_2 $kb_1] {
    whisk::paint::band_gate $x $length $big $bar_top
}
whisk::paint::rect poly $ka_1 $bar_y [::dnand2::um [expr {$ka_6 + $length}]] $bar_top
whisk::paint::rect poly $kb_6 $bar_y [::dnand2::um [expr {$kb_1 + $length}]] $bar_top

# E_nA's fingers join under the run, half of poly.2 above the cell edge.
# E_nA_L rises to the FNA contact, E_nB's fingers to an arch above it.
set fna_bar_y [::dnand2::um [expr {$n_low - [::dnand2::rule poly.8]}]]
set arch_y [::dnand2::um [expr {$route_y + $contact + [::dnand2::rule licon.8a] + [::dnand2::rule poly.2]}]]
set arch_top [::dnand2::um [expr {$arch_y + $length}]]
whisk::paint::band_gate $fna_left_x $length $big $route_y
whisk::paint::band_gate $fna_right_x $length $big [::dnand2::um [expr {$n_high + [::dnand2::rule poly.8]}]]
whisk::paint::rect poly $fna_left_x $fna_bar_y [::dnand2::um [expr {$fna_right_x + $length}]] \
    [::dnand2::um [expr {$fna_bar_y + $length}]]
foreach x [list $fnb_left_x $fnb_right_x] {
    whisk::paint::band_gate $x $length $big $arch_top
}
whisk::paint::rect poly $fnb_left_x $arch_y [::dnand2::um [expr {$fnb_right_x + $length}]] $arch_top

# DEVICE NAMES
whisk::paint::device MR_n $rn_gate_x $length $rn_diff
whisk::paint::device MC_iA $ca_gate_x $cap_length $ca_diff
whisk::paint::device MC_iB $cb_gate_x $cap_length $cb_diff
whisk::paint::device MP_p $pp_gate_x $length $pp_diff
set index 1
foreach x [list $ka_1 $ka_2 $ka_3 $ka_4 $ka_5 $ka_6] {
    whisk::paint::device MKE_nA$index $x $length $big
    incr index
}
set index 6
foreach x [list $kb_6 $kb_5 $kb_4 $kb_3 $kb_2 $kb_1] {
    whisk::paint::device MKE_nB$index $x $length $big
    incr index -1
}
foreach x [list $fnb_left_x $fnb_right_x] {
    whisk::paint::device ME_nB $x $length $big
}
foreach x [list $fna_left_x $fna_right_x] {
    whisk::paint::device ME_nA $x $length $big
}

# KEEPER NODES
set stack_a [list $ka_1 $ka_2 $ka_3 $ka_4 $ka_5 $ka_6]
set stack_b [list $kb_1 $kb_2 $kb_3 $kb_4 $kb_5 $kb_6]
for {set index 1} {$index <= 5} {incr index} {
    set a [lindex $stack_a [expr {$index - 1}]]
    whisk::paint::net KA$index ndiffusion [list [::dnand2::um [expr {$a + $length}]] [lindex $big 1] \
        [lindex $stack_a $index] [lindex $big 3]]
    set b [lindex $stack_b $index]
    whisk::paint::net KB$index ndiffusion [list [::dnand2::um [expr {$b + $length}]] [lindex $big 1] \
        [lindex $stack_b [expr {$index - 1}]] [lindex $big 3]]
}

# SUPPLIES
whisk::paint::contacts $rn_vgnd $rn_diff -rail
whisk::paint::contacts $pp_vpwr $pp_diff -rail

# N1
# Low contacts, joined under the Y contact
set n1_a [whisk::paint::contacts $n1_left $big -below $low_li]
set n1_b [whisk::paint::contacts $n1_right $big -below $low_li]
set n1_y [::dnand2::um [expr {[whisk::paint::rail_edge n] + $space}]]
set n1_top [::dnand2::um [expr {$n1_y + $wire}]]
set n1_trunk [whisk::paint::li [lindex $n1_a 0] $n1_y [lindex $n1_b 2] $n1_top "N1 trunk"]
whisk::paint::net N1 locali $n1_trunk

# Y
# The Y contact rises between E_nA's fingers to a link at level P. The link
# takes each keeper bar at its second gate from the middle, so the poly pads
# stay a gate away from E_nB's columns.
set y_pad [whisk::paint::contacts $y_x $big -enclose x -above [::dnand2::um [expr {$n1_top + $space}]]]
set ka_y_x [::dnand2::um [expr {$ka_5 + ($length - $contact) / 2.0}]]
set kb_y_x [::dnand2::um [expr {$kb_5 + ($length - $contact) / 2.0}]]
set ka_y [::dnand2::poly_contact $ka_y_x $level_p]
set kb_y [::dnand2::poly_contact $kb_y_x $level_p]
set y_pin_x [::dnand2::grid_x [::dnand2::mcon_edge $y_x 1]]
set y_riser [whisk::paint::li $y_x [lindex $y_pad 1] [::dnand2::mcon_edge $y_pin_x 1] $level_p_top "Y riser"]
whisk::paint::li [lindex $ka_y 0] $level_p [lindex $kb_y 2] $level_p_top "Y link"

# A VPWR shield over the Y link screens it from FNA and FNB, whose
# sidewall coupling to Y slows the evaluation; it ties to the rail between
# their contacts
whisk::paint::li [lindex $ka_y 0] $shield_y [lindex $kb_y 2] $shield_top "VPWR shield"
set tie_x [::dnand2::um [expr {$fna_contact_x + $contact + $enclosure + $space}]]
whisk::paint::li $tie_x $shield_y [::dnand2::um [expr {$tie_x + $wire}]] $height "VPWR tie"

# FNA
# The route runs left from E_nA_L above the shield and drops beside C_iA's
# gate contact to a link at level P, which reaches the stack's end column
set fna_e [::dnand2::poly_contact $fna_contact_x $route_y]
set fna_column [whisk::paint::contacts $fna_end $big -above $strap_top]
set ca_fna_x [::dnand2::um [expr {$ca_gate_x + $cap_length - $contact}]]
set ca_fna [::dnand2::poly_contact $ca_fna_x $level_p y]
whisk::paint::li $fna_end [lindex $fna_column 1] [lindex $fna_column 2] $level_p_top "FNA end riser"
whisk::paint::li [lindex $ca_fna 0] $level_p [lindex $fna_column 2] $level_p_top "FNA end link"
set fna_rise_x [::dnand2::um [expr {[lindex $ca_fna 2] + $space}]]
whisk::paint::li $fna_rise_x $level_p [::dnand2::um [expr {$fna_rise_x + $wire}]] $route_top "FNA rise"
set fna_route [whisk::paint::li $fna_rise_x $route_y [lindex $fna_e 2] $route_top "FNA route"]
whisk::paint::net FNA locali $fna_route

# FNB
set fnb_e [::dnand2::poly_contact $fnb_contact_x $route_y]
set fnb_column [whisk::paint::contacts $fnb_end $big -above $strap_top]
set cb_fnb [::dnand2::poly_contact $cb_gate_x $level_p y]
whisk::paint::li $fnb_end [lindex $fnb_column 1] [lindex $fnb_column 2] $route_top "FNB end riser"
whisk::paint::li $fnb_end $level_p [lindex $cb_fnb 2] $level_p_top "FNB end link"
set fnb_route [whisk::paint::li [lindex $fnb_e 0] $route_y [lindex $fnb_column 2] $route_top "FNB route"]
whisk::paint::net FNB locali $fnb_route

# FP
# R_n's drain rises to a link at level P under P_p that takes P_p's gate
# contact and ends under KP_p's drain. CLKN stays on the far side of R_n.
set rn_drain [whisk::paint::contacts $rn_fp $rn_diff -enclose x -above $strap_top]
set pp_fp [::dnand2::poly_contact $pp_fp_x $level_p]
whisk::paint::li $rn_fp [lindex $rn_drain 1] [::dnand2::um [expr {$rn_fp + $wire}]] $level_p_top "FP riser"
set fp_link [whisk::paint::li $rn_fp $level_p [lindex $kp_drain 2] $level_p_top "FP link"]
whisk::paint::li [::dnand2::um [expr {[lindex $kp_drain 0] + $enclosure}]] $level_p \
    [::dnand2::um [expr {[lindex $kp_drain 2] - $enclosure}]] [lindex $kp_drain 1] "KP_p drain drop"
whisk::paint::net FP locali $fp_link

# A VPWR strip from P_p's source screens the FP link from P_p's drain (Y),
# whose contact moves to the top of the run to make room
set screen_y [::dnand2::um [expr {$level_p_top + $space}]]
set screen_top [::dnand2::um [expr {$screen_y + $wire}]]
set screen_end [::dnand2::um [expr {[lindex $kp_drain 0] - $space}]]
whisk::paint::li $pp_vpwr $screen_y $screen_end $screen_top "VPWR screen"
whisk::paint::li $pp_vpwr $screen_y [::dnand2::um [expr {$pp_vpwr + $contact}]] $p_top "VPWR screen riser"

# Y OVER THE CLUSTER
# A poly bar from the Y contact over P_p's drain runs over KP_p, whose gate
# rises into it at the right, and on to keeper gate KE_nA1, which rises out
# of the keeper bar
set pp_drain [whisk::paint::contacts $pp_y $pp_diff -enclose x -above [::dnand2::um [expr {$screen_top + $space}]]]
set y_top [::dnand2::poly_contact $y_top_x $y_top_y]
whisk::paint::li $pp_y [lindex $pp_drain 1] [lindex $pp_drain 2] [lindex $y_top 3] "P_p drain riser"
whisk::paint::rect poly $y_top_x $y_bar_y [::dnand2::um [expr {$ka_1 + $length}]] $y_bar_top
whisk::paint::rect poly $ka_1 $bar_top [::dnand2::um [expr {$ka_1 + $length}]] $y_bar_top
set kp_y_x [::dnand2::um [expr {[lindex $kp_diff 2] + [::dnand2::rule poly.4]}]]
whisk::paint::rect poly $kp_y_x [lindex $kp_gate 1] [::dnand2::um [expr {$kp_y_x + $length}]] $y_bar_top

# CLK
# CLK runs on metal1 because li1 and poly above the keepers carry FNA, FNB
# and Y. The strap joins KP_p's source to the side contacts of R_pA's and
# R_pB's gates.
set kp_clk [lindex $kp_source 0]
::whisk::paint::mcon $kp_clk $clk_y
foreach {x gate} [list $ra_clk_x $ra_gate $rb_clk_x $rb_gate] {
    lassign $gate gx1 gy1 gx2 gy2
    whisk::paint::rect poly [::dnand2::um [expr {min($x, $gx1)}]] $gy1 \
        [::dnand2::um [expr {max($x + $contact, $gx2)}]] $gy2
    whisk::paint::rect poly $x $gy1 [::dnand2::um [expr {$x + $contact}]] $clk_y
    ::dnand2::poly_contact $x $clk_y
    ::whisk::paint::mcon $x $clk_y
}
whisk::paint::rect metal1 [::dnand2::um [expr {$kp_clk - $metal_end}]] [::dnand2::um [expr {$clk_y - $metal_side}]] \
    [::dnand2::um [expr {$rb_clk_x + $contact + $metal_end}]] $clk_top

# CLKN
# A metal1 strap joins both CLKN columns to the contact of R_n's gate over
# its VGND column, clear of the VGND rail's metal1
set rn_pad [::dnand2::poly_contact $rn_vgnd $level_p y]
whisk::paint::rect poly [::dnand2::um [expr {$rn_vgnd - [::dnand2::rule licon.8]}]] \
    [::dnand2::um [expr {$level_p - [::dnand2::rule licon.8a]}]] [lindex $rn_gate 2] \
    [::dnand2::um [expr {$level_p_top + [::dnand2::rule licon.8a]}]]
whisk::paint::contacts $clkn_left $big -below $low_li
whisk::paint::contacts $clkn_right $big -below $low_li
::whisk::paint::mcon $rn_vgnd $level_p
::whisk::paint::mcon $clkn_left $low_y
::whisk::paint::mcon $clkn_right $low_y
whisk::paint::rect metal1 [::dnand2::um [expr {$rn_vgnd - $metal_side}]] $strap_y \
    [::dnand2::um [expr {$rn_vgnd + $contact + $metal_side}]] [::dnand2::um [expr {$level_p_top + $metal_end}]]
whisk::paint::rect metal1 [::dnand2::um [expr {$rn_vgnd - $metal_side}]] $strap_y \
    [::dnand2::um [expr {$clkn_right + $contact + $metal_end}]] $strap_top
foreach x [list $clkn_left $clkn_right] {
    whisk::paint::rect metal1 [::dnand2::um [expr {$x - $metal_end}]] $strap_y \
        [::dnand2::um [expr {$x + $contact + $metal_end}]] [::dnand2::um [expr {$low_y + $contact + $metal_side}]]
}

# INPUTS
# Each input joins its two C_i contacts under the gate. A's pin stands over
# C_iA's gate right of the FP link, B's on C_iB's outer contact.
set a_1 [whisk::paint::contacts $ca_a1 $ca_diff]
set a_2 [whisk::paint::contacts $ca_a2 $ca_diff]
whisk::paint::li $ca_a1 [lindex $a_1 1] [lindex $a_2 2] [::dnand2::um [expr {[lindex $a_1 1] + $wire}]] "A strap"
set b_1 [whisk::paint::contacts $cb_b1 $cb_diff]
set b_2 [whisk::paint::contacts $cb_b2 $cb_diff]
whisk::paint::li $cb_b1 [lindex $b_1 1] [lindex $b_2 2] [::dnand2::um [expr {[lindex $b_1 1] + $wire}]] "B strap"

# PORTS
set a_x [::dnand2::grid_x [expr {[lindex $fp_link 2] + $space + $contact / 2.0}]]
set a_pin [whisk::paint::li [::dnand2::mcon_edge $a_x -1] [lindex $a_1 1] [::dnand2::mcon_edge $a_x 1] \
    [::dnand2::mcon_edge [::dnand2::grid_y 2] 1] "A pin"]
set b_x [::dnand2::grid_x $cb_b1]
set b_y [::dnand2::grid_y 1]
set b_pin [whisk::paint::li $cb_b1 [::dnand2::mcon_edge $b_y -1] [::dnand2::mcon_edge $b_x 1] \
    [::dnand2::mcon_edge $b_y 1] "B pin"]
set clk_x [::dnand2::grid_x [expr {$ra_clk_x - $enclosure + $contact / 2.0}]]
set clk_pin [whisk::paint::li [::dnand2::um [expr {$ra_clk_x - $enclosure}]] [::dnand2::mcon_edge [::dnand2::grid_y 6] -1] \
    [::dnand2::mcon_edge $clk_x 1] $clk_li_top "CLK pin"]
set clkn_pin [whisk::paint::li [::dnand2::mcon_edge [whisk::paint::get pin_x0] -1] [lindex $rn_pad 1] \
    [lindex $rn_pad 2] [lindex $rn_pad 3] "CLKN pin"]
whisk::paint::pin A input $a_pin
whisk::paint::pin B input $b_pin
whisk::paint::pin CLK input $clk_pin
whisk::paint::pin CLKN input $clkn_pin
whisk::paint::pin Y output $y_riser
whisk::paint::supplies
