#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] whisk table.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] whisk spice.tcl]

namespace eval ::whisk::drive {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build studies drive]
    variable report [file join $root build reports drive_hd.rst]
    variable pending [file join $root signoff pending]
    variable configuration signoff/whisk_sc8t.toml
    variable library whisk_sc8t

    # BENCH
    variable ramp 40e-12            ;# 20 to 80% of every input edge
    variable capacitance 10e-15
    variable fanout 4
    variable start 100e-12          ;# rising input edge
    variable half 2e-9              ;# rising to falling input edge
    variable settled 1e-3           ;# of VDD, left at the end of each half cycle
    variable limit 1.10

    # A quarter of this largest time step moved no ratio of inv_1 or nand2_1
    # by more than 0.01% at either corner.
    variable step 1e-12

    variable loads {10fF FO4}
    variable figures {tpHL tpLH tfall trise energy internal}
    variable units {
        tpHL {ps 1e12} tpLH {ps 1e12} tfall {ps 1e12} trise {ps 1e12}
        energy {fJ 1e15} internal {fJ 1e15} leakage {pA 1e12}
    }

    namespace import ::whisk::table::* ::whisk::spice::*
}

# CELL TABLE

proc ::whisk::drive::cell {name} {
    set cell [entry $name]
    if {[dict get $cell class] ne "static"} {
        error "$name is a [dict get $cell class] cell, and the bench drives static cells only"
    }
    if {![llength [dict get $cell inputs]] || [llength [dict get $cell outputs]] != 1} {
        error "$name has [llength [dict get $cell inputs]] inputs and\
            [llength [dict get $cell outputs]] outputs, and the bench needs one output and an input"
    }
    return $cell
}

proc ::whisk::drive::peer {name} {
    return [dict get [cell $name] peer]
}


proc ::whisk::drive::netlist {subckt} {
    variable folder
    return [file join $folder extracted $subckt.spice]
}

proc ::whisk::drive::ports {subckt} {
    return [::whisk::spice::ports [netlist $subckt] $subckt]
}

proc ::whisk::drive::extract {names} {
    variable root
    variable folder
    variable configuration
    variable library
    set subckts {}
    foreach name $names {
        lappend subckts ${library}__$name [peer $name]
    }
    set previous [pwd]
    cd $root
    try {
        exec signoff extract $configuration {*}$subckts \
            --to [file join $folder extracted] --out [file join $folder extract] 2>@1
    } on error message {
        error "signoff extract failed: $message"
    } finally {
        cd $previous
    }
    foreach subckt $subckts {
        ports $subckt
    }
    return $subckts
}

# PLAN

# Benches and leakage points of every cell and its peer, each with the
# prefix of its figure names.
proc ::whisk::drive::plan {names} {
    variable library
    variable loads
    set benches {}
    set points {}
    foreach name $names {
        set cell [cell $name]
        set inputs [dict get $cell inputs]
        set output [lindex [dict get $cell outputs] 0]
        set function [dict get $cell function]
        set expression [expression $function $output]
        foreach side {ours peer} subckt [list ${library}__$name [peer $name]] {
            foreach pin $inputs {
                foreach vector [vectors $function $inputs $output $pin] {
                    set code [code $inputs $pin $vector]
                    set rising [evaluate $expression [dict merge $vector [list $pin 1]]]
                    foreach load $loads {
                        lappend benches [dict create \
                            name [string tolower ${side}_${name}_${code}_$load] \
                            side $side cell $name subckt $subckt inputs $inputs output $output \
                            pin $pin vector $vector code $code load $load \
                            edge [expr {$rising ? "rise" : "fall"}]]
                    }
                }
            }
            foreach vector [assignments $inputs] {
                set text [join [dict values $vector] ""]
                lappend points [dict create \
                    name [string tolower ${side}_${name}_${text}_leakage] \
                    side $side cell $name subckt $subckt inputs $inputs output $output \
                    vector $vector code $text]
            }
        }
    }
    return [dict create benches $benches points $points]
}

proc ::whisk::drive::figures {bench} {
    variable figures
    if {[dict get $bench load] eq "10fF"} {
        return $figures
    }
    return [lsearch -all -inline -not -exact $figures internal]
}

proc ::whisk::drive::names {plan} {
    set names {}
    foreach bench [dict get $plan benches] {
        foreach figure [figures $bench] {
            lappend names [string tolower [dict get $bench name]_$figure]
        }
    }
    foreach point [dict get $plan points] {
        lappend names [dict get $point name]
    }
    return $names
}

# Output voltage of every bench at the end of each half cycle
proc ::whisk::drive::checks {plan} {
    set names {}
    foreach bench [dict get $plan benches] {
        lappend names [dict get $bench name]_high [dict get $bench name]_low
    }
    return $names
}

# DECK

# Nodes of an instance in the port order of its netlist
proc ::whisk::drive::connect {subckt inputs output wiring} {
    return [::whisk::spice::nodes $subckt [ports $subckt] [concat $inputs $output VGND VNB VPB VPWR] $wiring]
}

proc ::whisk::drive::tie {vector} {
    set wiring {}
    foreach {pin value} $vector {
        dict set wiring $pin [expr {$value ? "side" : "0"}]
    }
    return $wiring
}

proc ::whisk::drive::deck {corner plan} {
    variable ramp
    variable capacitance
    variable fanout
    variable start
    variable half
    variable step
    set vdd [dict get $corner vdd]
    set edge [expr {$ramp / 0.6}]
    set stop [expr {$start + 2 * $half}]
    set middle [format %.6g [expr {$vdd / 2.0}]]
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]

    set subckts {}
    foreach item [concat [dict get $plan benches] [dict get $plan points]] {
        if {[dict get $item subckt] ni $subckts} {
            lappend subckts [dict get $item subckt]
        }
    }
    set lines [list "* whisk drive bench, [dict get $corner name] $vdd V [dict get $corner temp] C" \
        ".lib [::whisk::devices::library] [dict get $corner process]"]
    foreach subckt $subckts {
        lappend lines ".include [netlist $subckt]"
    }
    lappend lines ".option gmin=1e-15" ".temp [dict get $corner temp]" ""

    # SOURCES
    lappend lines "Vside side 0 $vdd" "Vload load 0 $vdd"
    lappend lines [format "Vin in 0 pwl(0 0 %g 0 %g %g %g %g %g 0)" \
        $start [expr {$start + $edge}] $vdd [expr {$start + $half}] $vdd \
        [expr {$start + $half + $edge}]]

    # TRANSIENT BENCHES
    set measures {}
    set prints {}
    foreach bench [dict get $plan benches] {
        set name [dict get $bench name]
        set subckt [dict get $bench subckt]
        set inputs [dict get $bench inputs]
        set output [dict get $bench output]
        set wiring [dict merge [tie [dict get $bench vector]] [dict create \
            [dict get $bench pin] in $output y_$name VGND 0 VNB 0 VPB b_$name VPWR p_$name]]
        lappend lines "" "* $subckt [dict get $bench pin], side inputs\
            [words [dict get $bench vector]], [dict get $bench load]" \
            "Vp_$name p_$name 0 $vdd" "Vb_$name b_$name 0 $vdd" \
            "Xd_$name [connect $subckt $inputs $output $wiring] $subckt"
        if {[dict get $bench load] eq "10fF"} {
            lappend lines "Cl_$name y_$name 0 $capacitance"
        } else {
            for {set copy 1} {$copy <= $fanout} {incr copy} {
                set wiring [dict merge [tie [dict get $bench vector]] [dict create \
                    [dict get $bench pin] y_$name $output o${copy}_$name \
                    VGND 0 VNB 0 VPB load VPWR load]]
                lappend lines "Xl${copy}_$name [connect $subckt $inputs $output $wiring] $subckt"
            }
        }

        # output edges on the rising and the falling input
        set first [dict get $bench edge]
        set second [expr {$first eq "fall" ? "rise" : "fall"}]
        set delay {fall tphl rise tplh}
        set level {fall low rise high}
        set node v(y_$name)
        lappend measures \
            "meas tran ${name}_[dict get $delay $first] trig v(in) val=$middle rise=1\
                targ $node val=$middle $first=1" \
            "meas tran ${name}_[dict get $delay $second] trig v(in) val=$middle fall=1\
                targ $node val=$middle $second=1" \
            "meas tran ${name}_tfall trig $node val=$high fall=1 targ $node val=$low fall=1" \
            "meas tran ${name}_trise trig $node val=$low rise=1 targ $node val=$high rise=1" \
            "meas tran ${name}_[dict get $level $first] find $node\
                at=[format %g [expr {$start + $half}]]" \
            "meas tran ${name}_[dict get $level $second] find $node at=[format %g $stop]" \
            "let ${name}_supply = i(vp_$name) + i(vb_$name)" \
            "meas tran ${name}_charge integ ${name}_supply from=[format %g $start] to=[format %g $stop]" \
            "let ${name}_energy = -$vdd * ${name}_charge"
        lappend prints ${name}_energy
        if {[dict get $bench load] eq "10fF"} {
            lappend measures "let ${name}_internal = ${name}_energy - $capacitance * $vdd * $vdd"
            lappend prints ${name}_internal
        }
    }

    # LEAKAGE POINTS
    set leakages {}
    foreach point [dict get $plan points] {
        set name [dict get $point name]
        set subckt [dict get $point subckt]
        set wiring [dict merge [tie [dict get $point vector]] [dict create \
            [dict get $point output] y_$name VGND 0 VNB 0 VPB b_$name VPWR p_$name]]
        lappend lines "" "* $subckt leakage, [words [dict get $point vector]]" \
            "Vp_$name p_$name 0 $vdd" "Vb_$name b_$name 0 $vdd" \
            "Xd_$name [connect $subckt [dict get $point inputs] [dict get $point output] $wiring] $subckt"
        lappend leakages "let $name = -(i(vp_$name) + i(vb_$name))"
    }

    lappend lines "" ".control" [format "tran %g %g 0 %g" $step $stop $step] {*}$measures
    foreach name $prints {
        lappend lines "print $name"
    }
    lappend lines "op" {*}$leakages
    foreach point [dict get $plan points] {
        lappend lines "print [dict get $point name]"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}
# Figures of a corner, read back from the file its run wrote
proc ::whisk::drive::recall {corner names} {
    variable folder
    set path [file join $folder $corner figures.txt]
    set text [contents $path "run make compare-drive"]
    if {[catch {parse $text $names} values]} {
        error "$path: $values"
    }
    return $values
}

# Runs one corner and writes its figures, every one positive and every
# output settled at the end of each half cycle.
proc ::whisk::drive::run {name names} {
    variable folder
    variable settled
    set corners [corners]
    if {![dict exists $corners $name]} {
        error "$name is not a corner of signoff/static.limits.toml ([dict keys $corners])"
    }
    set corner [dict get $corners $name]
    set plan [plan $names]
    set started [clock milliseconds]
    set run [file join $folder $name]
    lassign [simulate $run [deck $corner $plan]] output reason
    if {[catch {parse $output [concat [names $plan] [checks $plan]] $reason} values]} {
        error "$name run in $run:\n$values"
    }

    set vdd [dict get $corner vdd]
    set faults {}
    foreach key [checks $plan] {
        set value [dict get $values $key]
        if {[string match *_high $key] ? $value < (1 - $settled) * $vdd : $value > $settled * $vdd} {
            lappend faults "$key: the output ends a half cycle at $value V"
        }
    }
    set lines {}
    foreach key [names $plan] {
        set value [dict get $values $key]
        if {$value <= 0} {
            lappend faults "$key is $value"
        }
        lappend lines "$key = $value"
    }
    if {[llength $faults]} {
        error "$name run in $run:\n[join $faults \n]"
    }
    set channel [open [file join $run figures.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

# RATIOS

proc ::whisk::drive::ratio {ours peer} {
    if {$peer <= 0 || $ours <= 0} {
        error "cannot divide $ours by $peer"
    }
    return [expr {double($ours) / $peer}]
}

# drive:CELL:PIN:CORNER:LOAD:FIGURE, or drive:CELL:CORNER:leakage
proc ::whisk::drive::key {cell pin corner load figure} {
    return [join [lsearch -all -inline -not -exact [list drive $cell $pin $corner $load $figure] ""] :]
}

# Rows of every figure, each with our value, the peer's, the ratio and the
# gate key, and the gated ratio of every key (the worst vector's).
proc ::whisk::drive::compare {names values} {
    set plan [plan $names]
    set rows {}
    set gated {}
    set worst {}
    set corners [dict keys $values]
    set peers {}
    foreach bench [dict get $plan benches] {
        if {[dict get $bench side] eq "peer"} {
            dict set peers [dict get $bench cell] [dict get $bench code] \
                [dict get $bench load] [dict get $bench name]
        }
    }

    foreach corner $corners {
        set measured [dict get $values $corner]
        foreach bench [dict get $plan benches] {
            if {[dict get $bench side] ne "ours"} {
                continue
            }
            set cell [dict get $bench cell]
            set other [dict get $peers $cell [dict get $bench code] [dict get $bench load]]
            foreach figure [figures $bench] {
                set ours [dict get $measured [string tolower [dict get $bench name]_$figure]]
                set peer [dict get $measured [string tolower ${other}_$figure]]
                set ratio [ratio $ours $peer]
                set key [key $cell [dict get $bench pin] $corner [dict get $bench load] $figure]
                lappend rows [dict create cell $cell pin [dict get $bench pin] \
                    vector [words [dict get $bench vector]] code [dict get $bench code] \
                    corner $corner load [dict get $bench load] figure $figure \
                    ours $ours peer $peer ratio $ratio key $key]
                dict set worst $key [dict get $bench code] $ratio
            }
        }

        # leakage, every vector and each side's worst
        foreach name $names {
            set currents {ours {} peer {}}
            set vectors {}
            foreach point [dict get $plan points] {
                if {[dict get $point cell] eq $name} {
                    dict set currents [dict get $point side] [dict get $point code] \
                        [dict get $measured [dict get $point name]]
                    dict set vectors [dict get $point code] [dict get $point vector]
                }
            }
            dict for {code ours} [dict get $currents ours] {
                set peer [dict get $currents peer $code]
                lappend rows [dict create cell $name pin "" vector [words [dict get $vectors $code]] \
                    code $code corner $corner load "" figure leakage ours $ours peer $peer \
                    ratio [ratio $ours $peer] key ""]
            }
            set highest [dict map {side each} $currents {worst $each}]
            set ours [dict get $currents ours [dict get $highest ours]]
            set peer [dict get $currents peer [dict get $highest peer]]
            set key [key $name "" $corner "" leakage]
            lappend rows [dict create cell $name pin "" code all \
                vector "worst: [words [dict get $vectors [dict get $highest ours]]] against\
                    [words [dict get $vectors [dict get $highest peer]]]" \
                corner $corner load "" figure leakage ours $ours peer $peer \
                ratio [ratio $ours $peer] key $key]
            dict set worst $key all [ratio $ours $peer]
        }
    }

    dict for {key ratios} $worst {
        set code [worst $ratios]
        dict set gated $key [dict create ratio [dict get $ratios $code] vector $code \
            vectors [dict size $ratios]]
    }
    return [dict create rows $rows gated $gated]
}

# GATE

# Ratios as printed, to three decimals, are what the gate judges
proc ::whisk::drive::over {ratio} {
    variable limit
    return [expr {[format %.3f $ratio] > $limit}]
}

# Rows of the pending list whose keys begin with the prefix, as key and
# reason
proc ::whisk::drive::rows {{path ""} {prefix drive}} {
    variable pending
    if {$path eq ""} {
        set path $pending
    }
    set text [contents $path]
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        if {[string match $prefix:* $key]} {
            dict set rows $key $reason
        }
    }
    return $rows
}

# Every ratio over the limit needs a drive: row, and every drive: row must
# still name a ratio over it. Returns one line for each offence.
proc ::whisk::drive::gate {gated rows} {
    set offences {}
    dict for {key entry} $gated {
        set ratio [dict get $entry ratio]
        if {[over $ratio] && ![dict exists $rows $key]} {
            lappend offences "$key [format %.3f $ratio] has no row in signoff/pending"
        }
    }
    foreach key [dict keys $rows] {
        if {![dict exists $gated $key]} {
            lappend offences "$key is not a ratio of the bench (stale row in signoff/pending)"
        } elseif {![over [dict get $gated $key ratio]]} {
            lappend offences "$key [format %.3f [dict get $gated $key ratio]] is within the\
                limit (stale row in signoff/pending)"
        }
    }
    return $offences
}

# REPORT

# Commit of the tree that a report is written from. Reports are written
# under build/, which git ignores, so a second run at one commit names it
# the same way.
proc ::whisk::drive::commit {} {
    variable root
    set previous [pwd]
    cd $root
    try {
        set hash [exec git rev-parse --short HEAD]
        set changes [exec git status --porcelain]
    } on error message {
        error "cannot read the commit: $message"
    } finally {
        cd $previous
    }
    if {$changes ne ""} {
        return "$hash with uncommitted changes"
    }
    return $hash
}

proc ::whisk::drive::value {figure value} {
    variable units
    lassign [dict get $units $figure] unit scale
    set scaled [expr {$value * $scale}]
    if {$scaled >= 100} {
        return [format %.1f $scaled]
    } elseif {$scaled >= 1} {
        return [format %.2f $scaled]
    }
    return [format %.3g $scaled]
}

proc ::whisk::drive::series {items} {
    if {[llength $items] < 3} {
        return [join $items " and "]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc ::whisk::drive::table_text {header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {string cat %- $width s}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc ::whisk::drive::write {names comparison corners rows} {
    variable report
    variable library
    variable ramp
    variable capacitance
    variable fanout
    variable start
    variable half
    variable step
    variable settled
    variable limit

    set over {}
    foreach key [lsort [dict keys [dict get $comparison gated]]] {
        set entry [dict get $comparison gated $key]
        if {[over [dict get $entry ratio]]} {
            set reason "no row in signoff/pending"
            if {[dict exists $rows $key]} {
                set reason [dict get $rows $key]
            }
            lappend over [list $key [format %.3f [dict get $entry ratio]] $reason]
        }
    }

    set cells [series $names]
    set peers [series [lmap name $names {peer $name}]]
    set conditions [join [lmap {name corner} $corners {
        format "%s (%s, %.2f V, %s C)" $name [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp]
    }] " and "]
    set lines [list \
        ".. Generated by make compare-drive (studies/drive.tcl). Edits are lost on the next run." \
        "" \
        "Drive and leakage of $library against sky130_fd_sc_hd" \
        [string repeat = [string length "Drive and leakage of $library against sky130_fd_sc_hd"]] \
        "" \
        "This report was written by ``make compare-drive`` at commit [commit]. It compares\
        $cells of $library with their hd peers ($peers). Both sides were extracted from\
        layout by ``signoff extract`` with signoff/whisk_sc8t.toml into\
        build/studies/drive/extracted, and simulated in one ngspice session a corner on\
        \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice at the corners of\
        signoff/static.limits.toml. Ratios are ours over the peer's. The pending rows are\
        read from signoff/pending." \
        "" \
        "Bench" \
        "-----" \
        "" \
        "Every cell and its peer sit in one netlist a corner, each bench with its own VPWR and\
        VPB sources, and VGND and VNB at 0 V. The simulator is ngspice with gmin 1e-15 and one\
        thread, at $conditions." \
        "" \
        "- The input is a straight ramp of [format %g [expr {$ramp * 1e12}]] ps from 20 to 80%,\
        rising at [format %g [expr {$start * 1e9}]] ns and falling\
        [format %g [expr {$half * 1e9}]] ns later, and every output settles within\
        [format %g [expr {$settled * 100}]]% of VDD before the next edge.\
        The largest time step is [format %g [expr {$step * 1e12}]] ps." \
        "- Every input vector under which the driven pin moves the output is run, and the\
        other inputs are tied to it. Each key is judged on its worst vector." \
        "- The load is [format %g [expr {$capacitance * 1e15}]] fF (10fF) or $fanout copies of\
        the same cell on the same pin (FO4), ours loading ours and the peer's the peer's. The\
        copies have the same side inputs, open outputs and a supply of their own." \
        "- Delays are taken at 50% of VDD and slews from 20 to 80%. Energy is VDD times the\
        charge drawn from VPWR and VPB over one input cycle of\
        [format %g [expr {2 * $half * 1e9}]] ns, and internal energy is that less C x VDD^2 of\
        the 10 fF load. The middle node of an nMOS stack still charges slowly at the end of\
        the cycle, so the energy figures belong to this cycle length." \
        "- Leakage is the current from VPWR and VPB together at an operating point, for every\
        input vector. The judged figure is our worst vector over the peer's worst vector, and\
        the per-vector ratios are given for diagnosis only." \
        "" \
        "The figures and their units are these." \
        "" \
        [table_text {figure meaning unit} [list \
            {tpHL "delay, output falling" ps} \
            {tpLH "delay, output rising" ps} \
            {tfall "output fall slew" ps} \
            {trise "output rise slew" ps} \
            {energy "energy per input cycle" fJ} \
            {internal "energy less C x VDD^2 (10fF)" fJ} \
            {leakage "current from VPWR and VPB" pA}]] \
        "" \
        "Ratios over [format %.2f $limit]" \
        [string repeat - [string length "Ratios over [format %.2f $limit]"]] \
        ""]
    if {[llength $over]} {
        lappend lines "Each ratio here is over the limit of [format %.2f $limit] and must have\
            a row of the same key in signoff/pending, whose reason is given. Ratios are judged\
            as printed, to three decimals." "" \
            [table_text {key ratio reason} $over]
    } else {
        lappend lines "Every judged ratio is within [format %.2f $limit]. Ratios are judged as\
            printed, to three decimals."
    }

    foreach name $names {
        set title "$name against [peer $name]"
        lappend lines "" $title [string repeat - [string length $title]] ""
        set body {}
        set leakage {}
        foreach row [dict get $comparison rows] {
            if {[dict get $row cell] ne $name} {
                continue
            }
            set ratio [format %.3f [dict get $row ratio]]
            if {[over [dict get $row ratio]]} {
                set ratio "**$ratio**"
            }
            set figure [dict get $row figure]
            set vector [dict get $row vector]
            set key [dict get $row key]
            if {$figure ne "leakage" && [dict get $comparison gated $key vectors] > 1
                    && [dict get $comparison gated $key vector] eq [dict get $row code]} {
                append vector " (worst)"
            }
            if {$figure eq "leakage"} {
                lappend leakage [list [dict get $row corner] $vector \
                    [value leakage [dict get $row ours]] [value leakage [dict get $row peer]] $ratio]
            } else {
                lappend body [list [dict get $row pin] $vector \
                    [dict get $row corner] [dict get $row load] $figure \
                    [value $figure [dict get $row ours]] [value $figure [dict get $row peer]] $ratio]
            }
        }
        lappend lines [table_text {pin "side inputs" corner load figure ours peer ratio} $body] \
            "" [table_text {corner "inputs" "ours (pA)" "peer (pA)" ratio} $leakage]
    }
    lappend lines "" "Ratios in bold are over [format %.2f $limit]. Leakage is judged on the\
        worst vectors only."

    file mkdir [file dirname $report]
    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
}

# MAIN

proc ::whisk::drive::main {arguments} {
    variable report
    set command [lindex $arguments 0]
    set names [lrange $arguments 1 end]
    switch -- $command {
        corners {
            puts [dict keys [corners]]
        }
        extract {
            if {![llength $names]} {
                error "no cells"
            }
            extract $names
        }
        run {
            set names [lassign $names corner]
            if {![llength $names]} {
                error "no cells"
            }
            set seconds [run $corner $names]
            puts "drive: $corner, [format %.1f $seconds] s"
        }
        report {
            if {![llength $names]} {
                error "no cells"
            }
            set corners [corners]
            set expected [names [plan $names]]
            set values {}
            dict for {corner -} $corners {
                dict set values $corner [recall $corner $expected]
            }
            set comparison [compare $names $values]
            set rows [rows]
            write $names $comparison $corners $rows
            set offences [gate [dict get $comparison gated] $rows]
            puts "drive: wrote [relative $report]"
            foreach line $offences {
                puts "drive: $line"
            }
            if {[llength $offences]} {
                return 1
            }
        }
        default {
            error "usage: tclsh studies/drive.tcl corners | extract CELL... | run CORNER CELL... | report CELL..."
        }
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::whisk::drive::main $::argv} status]} {
        puts stderr "drive: $status"
        exit 1
    }
    exit $status
}
