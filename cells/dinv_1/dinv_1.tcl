# dinv_1: Y = !(A & CLK), a domino inverter with a four-high keeper stack, fifteen sites

set ci_width 0.65
set ci_length 2.00
set n_width 0.52
set p_width 0.54
set length 0.15

whisk::paint::begin dinv_1 15
whisk::paint::rails
whisk::paint::wells

proc um {value} {
    return [format %.3f $value]
}

# li1 on edges that are sums of rule values, rounded back onto the grid
proc wire {x1 y1 x2 y2 what} {
    return [whisk::paint::li [um $x1] [um $y1] [um $x2] [um $y2] $what]
}

# An mcon with its met1 pad, 0.06 past the cut along the long axis and
# 0.03 along the other
proc via {x y {long x}} {
    set cut [whisk::paint::rule ct.1]
    set side [whisk::paint::rule m1.4]
    set along_x $side
    set along_y $side
    set along_$long [expr {2 * $side}]
    whisk::paint::mcon $x $y
    return [list [um [expr {$x - $along_x}]] [um [expr {$y - $along_y}]] \
        [um [expr {$x + $cut + $along_x}]] [um [expr {$y + $cut + $along_y}]]]
}

# li1 room for an mcon on the pin grid, site column and track counted from 0
proc pin_room {column track} {
    set x [expr {[whisk::paint::get pin_x0] + $column * [whisk::paint::get site_width]}]
    set y [expr {[whisk::paint::get pin_y0] + $track * [whisk::paint::get track_pitch]}]
    set half [expr {[whisk::paint::rule ct.1] / 2}]
    return [list [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]]
}

set space [whisk::paint::rule li.3]
set line [whisk::paint::rule li.1]
set cut [whisk::paint::rule licon.1]
set li_end [whisk::paint::rule li.5]
set run_space [whisk::paint::rule diff/tap.3]
set poly_space [whisk::paint::rule poly.2]
set pad_side [whisk::paint::rule licon.8]
set to_gate [expr {[whisk::paint::rule licon.11] + $cut + [whisk::paint::rule licon.5a]}]
set gate_y 1.075
set pad_bottom [um [expr {$gate_y - [whisk::paint::rule licon.8a]}]]
set pad_top [um [expr {$gate_y + $cut + [whisk::paint::rule licon.8a]}]]
set upper_bottom [um [expr {$pad_top + $space}]]   ;# the li1 track above the gate contacts
set upper_top [um [expr {$upper_bottom + $line}]]

# NMOS RUNS
# C_i alone, the keeper stack sharing its CLKN column with E_n, and R_n
# against the right edge of the cell
lassign [whisk::paint::columns 0.135 $ci_length {c g c}] ci_left a_1 ci_x a_2 ci_right
set ci_diff [whisk::paint::diffusion n $ci_left $ci_right $ci_width]

lassign [whisk::paint::columns [um [expr {$ci_right + $run_space}]] $length {c g g g g c g c}] \
    keep_left fn_x keep_1 keep_2 keep_3 keep_4 clkn_x en_x y_x keep_right
# E_n stands 0.07 off its CLKN column, so that column and E_n's drain
# column can both keep their li1 at contact height
set en_x [um [expr {$en_x + 0.07}]]
set y_x [um [expr {$y_x + 0.07}]]
set keep_right [um [expr {$keep_right + 0.07}]]
set keeper [whisk::paint::diffusion n $keep_left $keep_right $n_width]

set rn_width [lindex [whisk::paint::columns 0 $length {c g c g c}] end]
set rn_start [um [expr {$::whisk::paint::width - $run_space / 2 - $rn_width}]]
lassign [whisk::paint::columns $rn_start $length {c g c g c}] \
    rn_left vgnd_1 rn_1 fp_x rn_2 vgnd_2 rn_right
set rn_diff [whisk::paint::diffusion n $rn_left $rn_right $n_width]

# Contacts in the gap: E_n's gate stands poly.2 off the Y bar, the Y riser
# from E_n's drain li.3 off that, and P_p's gate contact poly.2 off R_n
set en_cx [um [expr {$keep_4 + $length + $poly_space + $pad_side}]]
set y_p [um [expr {$en_cx + $cut + $space}]]
set fp_cx [um [expr {$rn_1 - $poly_space - $pad_side - $cut}]]

# PMOS RUNS
# R_p's gate stands poly.2 right of C_i's so its CLK contact clears C_i,
# KP_p's gate continues KE_n2's column up from the Y bar, and P_p's gate
# comes down onto its own contact
set clk_gate [um [expr {$ci_x + $ci_length + $poly_space}]]
lassign [whisk::paint::columns [um [expr {$clk_gate - $to_gate}]] $length {c g c}] \
    rp_left fn_p clk_gate vpwr_1 rp_right
set rp_diff [whisk::paint::diffusion p $rp_left $rp_right $p_width]

lassign [whisk::paint::columns [um [expr {$keep_2 - $to_gate}]] $length {c g c}] \
    kp_left clk_p kp_gate fp_p kp_right
if {$kp_left < $rp_right + $run_space - 1e-9} {
    error "KP_p at $kp_left is closer than $run_space um to R_p"
}
set kp_diff [whisk::paint::diffusion p $kp_left $kp_right $p_width]

lassign [whisk::paint::columns [um [expr {$fp_cx - $pad_side - $to_gate}]] $length {c g c}] \
    pp_left pp_y pp_gate vpwr_2 pp_right
if {$pp_y < $y_p - 1e-9} {
    error "P_p's drain at $pp_y is left of the Y riser at $y_p"
}
# P_p sits against the inner edge of its band, so that its gate meets a
# contact in the gap without a long poly stem
set pp_diff [whisk::paint::diffusion p $pp_left $pp_right $p_width [lindex [whisk::paint::band p] 0]]

# GATES
# The keeper's Y bar runs along the top of the contact row, away from the
# FN wire under it
set bar_bottom [um [expr {$pad_top - $length}]]
foreach x [list $keep_1 $keep_2 $keep_3 $keep_4] {
    whisk::paint::band_gate $x $length $keeper $bar_bottom
}
whisk::paint::rect poly $keep_1 $bar_bottom [um [expr {$keep_4 + $length}]] $pad_top
whisk::paint::band_gate $kp_gate $length $kp_diff $bar_bottom

whisk::paint::band_gate $ci_x $ci_length $ci_diff \
    [um [expr {[lindex $ci_diff 3] + [whisk::paint::rule poly.8]}]]
set en_gate [whisk::paint::band_gate $en_x $length $keeper $pad_bottom]
set clk_column [whisk::paint::band_gate $clk_gate $length $rp_diff $pad_top]
whisk::paint::band_gate $pp_gate $length $pp_diff $pad_top

# R_n's gates meet in a bar just above the run, which the FP strap crosses
set rn_bar_bottom [um [expr {[lindex $rn_diff 3] + [whisk::paint::rule poly.4]}]]
set rn_bar_top [um [expr {$rn_bar_bottom + $length}]]
whisk::paint::band_gate $rn_1 $length $rn_diff $rn_bar_top
set rn_column [whisk::paint::band_gate $rn_2 $length $rn_diff $pad_bottom]
whisk::paint::rect poly $rn_1 $rn_bar_bottom [um [expr {$rn_2 + $length}]] $rn_bar_top

set names {MKE_n1 MKE_n2 MKE_n3 MKE_n4}
foreach x [list $keep_1 $keep_2 $keep_3 $keep_4] name $names {
    whisk::paint::device $name $x $length $keeper
}
whisk::paint::device ME_n $en_x $length $keeper
whisk::paint::device MR_n $rn_1 $length $rn_diff
whisk::paint::device MR_n $rn_2 $length $rn_diff
whisk::paint::device MC_i $ci_x $ci_length $ci_diff
whisk::paint::device MR_p $clk_gate $length $rp_diff
whisk::paint::device MKP_p $kp_gate $length $kp_diff
whisk::paint::device MP_p $pp_gate $length $pp_diff

# SUPPLIES
whisk::paint::contacts $vgnd_1 $rn_diff -rail
whisk::paint::contacts $vgnd_2 $rn_diff -rail
whisk::paint::contacts $vpwr_1 $rp_diff -rail
whisk::paint::contacts $vpwr_2 $pp_diff -rail

# INPUT A
# The right column sits low so the FN wire passes over it
set a_pad_1 [whisk::paint::contacts $a_1 $ci_diff]
set a_pad_2 [whisk::paint::contacts $a_2 $ci_diff -enclose x -below 0.465]
wire $a_1 [lindex $a_pad_2 1] [expr {$a_2 + $cut}] [lindex $a_pad_2 3] "A link"
set a_pin [pin_room 0 1]
wire {*}$a_pin "A pin"

# FN
# C_i's gate contact drops to a wire over the low A column into the
# keeper's FN end, which runs along the stack on its own diffusion and
# climbs over the CLKN column to E_n's gate. MKE_n1's drain contact is
# only laid on that wire, so that line alone ties the stack's FN end.
set fn_cx [um [expr {$clk_gate - $poly_space - $pad_side - $cut}]]
set fn_pad [whisk::paint::gate_contact $fn_cx $gate_y \
    [list [um [expr {$fn_cx - $pad_side}]] 0 [um [expr {$fn_cx + $cut + $pad_side}]] 0] y]
set en_pad [whisk::paint::gate_contact $en_cx $gate_y $en_gate y]
set clkn_pad [whisk::paint::contacts $clkn_x $keeper -enclose x]
set fn_low [um [expr {[lindex $a_pad_2 3] + $space}]]
set step_top [um [expr {[lindex $clkn_pad 3] + $space + $line}]]
set fn_wire [wire $fn_cx $fn_low [expr {$fn_x + $cut}] [expr {$fn_low + $line}] "FN wire"]
wire $fn_cx $fn_low [expr {$fn_cx + $cut}] [lindex $fn_pad 1] "FN drop"
wire $fn_x [lindex $clkn_pad 1] [expr {$fn_x + $cut}] [expr {$fn_low + $line}] "FN end"
set riser [um [expr {[lindex $clkn_pad 0] - $space - $cut}]]
wire $fn_x [lindex $clkn_pad 1] [expr {$riser + $cut}] [lindex $clkn_pad 3] "FN run"
wire $riser [lindex $clkn_pad 1] [expr {$riser + $cut}] $step_top "FN riser"
wire $riser [expr {$step_top - $line}] [expr {$en_cx + $cut}] $step_top "FN step"
wire $en_cx [expr {$step_top - $line}] [expr {$en_cx + $cut}] [lindex $en_pad 1] "FN rise"
whisk::paint::contacts $fn_x $keeper
set rp_drain [whisk::paint::contacts $fn_p $rp_diff]
wire $fn_p $upper_bottom [expr {$fn_p + $cut}] [lindex $rp_drain 1] "FN strap"
wire $fn_cx $upper_bottom [expr {$fn_p + $cut}] $upper_top "FN strap"
wire $fn_cx [lindex $fn_pad 3] [expr {$fn_cx + $cut}] $upper_bottom "FN strap"

# CLK
# From R_p's gate contact along the upper track to KP_p's source
set clk_cx [um [expr {$clk_gate + $pad_side}]]
set clk_pad [whisk::paint::gate_contact $clk_cx $gate_y $clk_column y]
set clk_rise [um [expr {$fn_p + $cut + $space}]]
wire $clk_cx $gate_y [expr {$clk_rise + $cut}] [expr {$gate_y + $cut}] "CLK jog"
wire $clk_rise $gate_y [expr {$clk_rise + $cut}] $upper_top "CLK rise"
set kp_source [whisk::paint::contacts $clk_p $kp_diff]
set clk_track [wire $clk_rise $upper_bottom [lindex $kp_source 2] $upper_top "CLK track"]
wire $clk_p $upper_top [expr {$clk_p + $cut}] [lindex $kp_source 1] "CLK drop"
set clk_pin [pin_room 6 4]
wire $clk_rise [lindex $clk_pin 1] [lindex $clk_pin 2] [lindex $clk_pin 3] "CLK pin"

# Y
# The bar's contact climbs to the upper track, which passes over E_n's
# gate contact to P_p's drain and to the riser from E_n's drain
set y_cx [um [expr {[lindex $clk_track 2] + $space}]]
set y_pad [whisk::paint::gate_contact $y_cx $gate_y \
    [list $keep_2 0 [um [expr {$keep_3 + $length}]] 0] y]
set y_drain [whisk::paint::contacts $y_x $keeper -enclose x]
set pp_drain [whisk::paint::contacts $pp_y $pp_diff]
wire $y_cx [lindex $y_pad 3] [expr {$y_cx + $cut}] $upper_bottom "Y rise"
set y_track [wire $y_cx $upper_bottom [expr {$pp_y + $cut}] $upper_top "Y track"]
wire $y_x [lindex $y_drain 1] [expr {$y_p + $cut}] [lindex $y_drain 3] "Y foot"
wire $y_p [lindex $y_drain 1] [expr {$y_p + $cut}] $upper_top "Y riser"
set y_pin [pin_room 9 4]
wire {*}$y_pin "Y pin"

# FP
# P_p's gate contact joins a strap from R_n's middle column, which crosses
# R_n's bar and climbs to a met1 track under the VPWR rail. The track
# reaches KP_p's drain over the Y wires, which li1 cannot cross. It runs
# at the least met1 width between its vias, which lowers its coupling to
# the Y track below.
set fp_pad [whisk::paint::gate_contact $fp_cx $gate_y \
    [list [um [expr {$fp_cx - $pad_side}]] 0 [um [expr {$fp_cx + $cut + $pad_side}]] 0] y]
set rn_drain [whisk::paint::contacts $fp_x $rn_diff]
set kp_drain [whisk::paint::contacts $fp_p $kp_diff]
set via_y [um [expr {[lindex $kp_drain 1] + $li_end}]]
set fp_strap [wire $fp_x [lindex $rn_drain 1] [expr {$fp_x + $cut}] [expr {$via_y + $cut}] "FP strap"]
wire $fp_cx [expr {[lindex $fp_pad 3] - $line}] [expr {$fp_x + $cut}] [lindex $fp_pad 3] "FP link"
set fp_via_1 [via $fp_p $via_y]
set fp_via_2 [via $fp_x $via_y]
set track_width [whisk::paint::rule m1.1]
whisk::paint::rect metal1 [lindex $fp_via_1 0] [um [expr {[lindex $fp_via_1 3] - $track_width}]] \
    [lindex $fp_via_2 2] [lindex $fp_via_2 3]
foreach pad [list $fp_via_1 $fp_via_2] {
    whisk::paint::rect metal1 {*}$pad
}

# CLKN
# The CLKN column is shut in under the FN step, so a met1 jumper joins it
# to R_n's gate contact along the bottom of the n band
set clkn_cx [um [expr {$fp_x + $cut + $space}]]
set rn_pad [whisk::paint::gate_contact $clkn_cx $gate_y $rn_column y]
set clkn_pin [pin_room 14 4]
set clkn_reach [wire $clkn_cx [lindex $rn_pad 1] [lindex $clkn_pin 2] [lindex $rn_pad 3] "CLKN reach"]
wire [lindex $clkn_pin 0] [lindex $rn_pad 3] [lindex $clkn_pin 2] [lindex $clkn_pin 3] "CLKN pin"
set jumper_1 [via $clkn_x [lindex $clkn_pad 1]]
set jumper_2 [via [lindex $clkn_pin 0] [lindex $rn_pad 1] y]
whisk::paint::rect metal1 [lindex $jumper_1 0] [lindex $jumper_1 1] [lindex $jumper_2 2] [lindex $jumper_1 3]
whisk::paint::rect metal1 [lindex $jumper_2 0] [lindex $jumper_1 1] [lindex $jumper_2 2] [lindex $jumper_2 3]

# INNER NETS
whisk::paint::net FN locali $fn_wire
whisk::paint::net FP locali $fp_strap
set names {K1 K2 K3}
foreach left [list $keep_1 $keep_2 $keep_3] right [list $keep_2 $keep_3 $keep_4] name $names {
    whisk::paint::net $name ndiffusion [list [um [expr {$left + $length}]] [lindex $keeper 1] \
        $right [lindex $keeper 3]]
}

# PORTS
whisk::paint::pin A input $a_pin $a_pad_1
whisk::paint::pin CLK input $clk_track $clk_pin
whisk::paint::pin CLKN input $clkn_reach $clkn_pin
whisk::paint::pin Y output $y_track $y_pin
whisk::paint::supplies
