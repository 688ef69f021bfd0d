#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] devices.tcl]
source [file join [file dirname [file normalize [info script]]] template.tcl]

namespace eval ::whisk::schematic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable templates {source sc8t dense sc7t}
    variable loaded {}

    # WIDTH RULE (nm)
    variable step 10                    ;# W_new is floored to the 0.01 um width grid
    variable short 180                  ;# longest L that the special devices are binned for
    variable narrow 360                 ;# W_min up to that L, the least diffusion under areaid.standardc
    variable wide 420                   ;# W_min above it, and the narrowest bin of both standard devices
    variable special {
        sky130_fd_pr__nfet_01v8     sky130_fd_pr__special_nfet_01v8
        sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_pfet_01v8_hvt
    }

    # pfet_01v8_hvt at W 0.42 and L 0.45 to 0.6 has a negative Pclm at ss,
    # which stops ngspice, so no cell may draw it
    variable unstable {sky130_fd_pr__pfet_01v8_hvt 420 450 600}

    variable parameters {w l nf}
}

# TEMPLATES

# The source and dense templates, each with its band heights in nm
proc ::whisk::schematic::templates {} {
    variable root
    variable templates
    variable loaded
    if {![dict size $loaded]} {
        set result {}
        dict for {role name} $templates {
            set template [::whisk::template::load [file join $root templates $name.tcl]]
            foreach {kind key} {n nband p pband} {
                lassign [dict get $template $key] low high
                dict set template band $kind [expr {round(($high - $low) * 1000)}]
            }
            dict set result $role $template
        }
        set loaded $result
    }
    return $loaded
}

proc ::whisk::schematic::band {role kind} {
    return [dict get [templates] $role band $kind]
}

proc ::whisk::schematic::library {role} {
    return [dict get [templates] $role library]
}

# SIZES

# A W or L in whole nm, on the templates' drawing grid
proc ::whisk::schematic::size {text what} {
    if {[catch {::whisk::devices::microns $text} microns]} {
        error "$what $text is not a size"
    }
    set grid [expr {round([dict get [templates] source grid] * 1000)}]
    set value [expr {round($microns * 1000)}]
    if {$value % $grid} {
        error "$what $text is off the [dict get [templates] source grid] um grid"
    }
    return $value
}

proc ::whisk::schematic::microns {nanometres} {
    set text [format %.3f [expr {$nanometres / 1000.0}]]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    return $text
}

# WIDTH RULE

# New model and W of one finger, W and L in nm
proc ::whisk::schematic::rule {model width length} {
    variable step
    variable short
    variable narrow
    variable wide
    variable special
    variable unstable
    set name "$model W [microns $width] L [microns $length]"
    if {![dict exists $special $model]} {
        error "$name: no width rule for this model, only for [join [dict keys $special] { and }]"
    }
    set kind [::whisk::devices::kind $model]

    # Integer nm, so a product that lands on the grid is not floored a step low
    set scaled [expr {$width * [band dense $kind] / ([band source $kind] * $step) * $step}]
    set least [expr {$length <= $short ? $narrow : $wide}]
    set result [expr {max($least, $scaled)}]
    if {$result < $wide} {
        set model [dict get $special $model]
    }

    lassign $unstable bad bad_width shortest longest
    if {$model eq $bad && $result == $bad_width && $length >= $shortest && $length <= $longest} {
        error "$name: becomes W [microns $result], which stops ngspice at ss (negative Pclm)"
    }
    return [list $model $result]
}

# Model and width of the dense device for a source device, W and L in um
proc ::whisk::schematic::width {model w l} {
    set model [::whisk::devices::model $model]
    set width [size $w W]
    set length [size $l L]
    lassign [rule $model $width $length] model width
    return [list $model [format %.2f [expr {$width / 1000.0}]]]
}

# DENSE SCHEMATIC

# A device line at its dense model and width; a device of several fingers
# is ruled on one finger
proc ::whisk::schematic::device {words} {
    variable parameters
    set device [::whisk::devices::device $words]
    set given {}
    foreach word [lrange $words 6 end] {
        set key [string tolower [lindex [split $word =] 0]]
        if {$key ni $parameters} {
            error "unknown parameter $key="
        }
        if {$key in $given} {
            error "$key= given twice"
        }
        lappend given $key
    }

    set width [size [dict get $device w] W]
    set length [size [dict get $device l] L]
    set fingers [dict get $device nf]
    set grid [expr {round([dict get [templates] source grid] * 1000)}]
    if {$width % ($fingers * $grid)} {
        error "W [microns $width] does not split into $fingers fingers on the\
            [dict get [templates] source grid] um grid"
    }
    lassign [rule [dict get $device model] [expr {$width / $fingers}] $length] model finger

    set line [list {*}[lrange $words 0 4] $model \
        w=[format %.2f [expr {$finger * $fingers / 1000.0}]] l=[microns $length]]
    if {"nf" in $given} {
        lappend line nf=$fingers
    }
    return [join $line]
}

proc ::whisk::schematic::dense {path} {
    set statements [::whisk::devices::lines $path]
    set raw [split [::whisk::table::contents $path] \n]
    set relative [::whisk::table::relative $path]
    set source [library source]
    set dense [library dense]

    set texts {}
    foreach statement $statements {
        dict set texts {*}$statement
    }

    set output [list "* Generated by make sc7t-cdl (whisk/schematic.tcl) from $relative; do not edit."]
    set cell ""
    set state before
    set names {}
    set number 0
    foreach line $raw {
        incr number

        # comments and blank lines as they stand, continuations already joined
        if {![dict exists $texts $number]} {
            set trimmed [string trim $line]
            if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
                lappend output [string trimright $line]
            }
            continue
        }

        set text [dict get $texts $number]
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$state ne "before"} {
                error "$path:$number: a second .SUBCKT, a file holds one cell"
            }
            set name [lindex $words 1]
            if {![string match ${source}__?* $name]} {
                error "$path:$number: subcircuit \"$name\" is not named ${source}__CELL"
            }
            set cell [string range $name [string length ${source}__] end]
            if {$cell ne [file rootname [file tail $path]]} {
                error "$path:$number: subcircuit $name does not match the file name"
            }
            lappend output [join [list [lindex $words 0] ${dense}__$cell {*}[lrange $words 2 end]]]
            set state inside
        } elseif {$first eq ".ends"} {
            if {$state ne "inside"} {
                error "$path:$number: .ENDS with no .SUBCKT open"
            }
            if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne "${source}__$cell")} {
                error "$path:$number: \"$text\" does not close ${source}__$cell"
            }
            if {[llength $words] == 2} {
                lappend output "[lindex $words 0] ${dense}__$cell"
            } else {
                lappend output [lindex $words 0]
            }
            set state after
        } elseif {[string match m* $first]} {
            if {$state ne "inside"} {
                error "$path:$number: device line outside the subcircuit: $text"
            }
            if {$first in $names} {
                error "$path:$number: a second device [lindex $words 0]"
            }
            lappend names $first
            if {[catch {device $words} converted]} {
                error "$path:$number: cannot convert [lindex $words 0] ($converted): $text"
            }
            lappend output $converted
        } else {
            error "$path:$number: only .SUBCKT, .ENDS and M lines can be converted: $text"
        }
    }
    if {$state eq "before"} {
        error "$path: no .SUBCKT"
    }
    if {$state eq "inside"} {
        error "$path: ${source}__$cell has no .ENDS"
    }

    while {[llength $output] && [lindex $output end] eq ""} {
        set output [lrange $output 0 end-1]
    }
    return "[join $output \n]\n"
}

# VIEWS

# Every committed dense CDL in the folder against a fresh run on its source
# in cells/CELL/CELL.cdl. Returns one line for each source without a dense
# CDL, each dense CDL without a source and each that differs.
proc ::whisk::schematic::stale {cells folder} {
    set dense [library dense]
    set problems {}
    set sources {}
    foreach path [lsort [glob -nocomplain -directory $cells */*.cdl]] {
        dict set sources [file rootname [file tail $path]] $path
    }
    if {![dict size $sources]} {
        error "no source CDL in [::whisk::table::relative $cells]"
    }
    set committed {}
    foreach path [lsort [glob -nocomplain -directory $folder ${dense}__*.cdl]] {
        dict set committed [string range [file rootname [file tail $path]] [string length ${dense}__] end] $path
    }

    dict for {cell path} $sources {
        set target [file join $folder ${dense}__$cell.cdl]
        if {![dict exists $committed $cell]} {
            lappend problems "[::whisk::table::relative $path] has no dense CDL [::whisk::table::relative $target]"
            continue
        }
        if {[catch {dense $path} text]} {
            lappend problems $text
        } elseif {$text ne [::whisk::table::contents $target]} {
            lappend problems "[::whisk::table::relative $target] differs from a fresh run on [::whisk::table::relative $path]"
        }
    }
    dict for {cell path} $committed {
        if {![dict exists $sources $cell]} {
            lappend problems "[::whisk::table::relative $path] has no source [::whisk::table::relative [file join $cells $cell $cell.cdl]]"
        }
    }
    return $problems
}

# COMMAND LINE

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "schematic: usage: tclsh whisk/schematic.tcl SOURCE.cdl OUT.cdl"
        exit 1
    }
    lassign $::argv input output
    if {[catch {
        if {[file normalize $input] eq [file normalize $output]} {
            error "$output: the output would overwrite its source"
        }
        set text [::whisk::schematic::dense $input]

        # A failed write leaves no output behind
        file mkdir [file dirname $output]
        set partial $output.partial
        set channel [open $partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $partial $output
    } message]} {
        catch {file delete $output.partial}
        puts stderr "schematic: $message"
        exit 1
    }
}
