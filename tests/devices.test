package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root whisk devices.tcl]
set cases [file join $root tests cases devices]
set scratch [file join $root build devices test]
set stubbed [file join $scratch stubbed]

proc case {name} {
    return [file join $::cases $name.cdl]
}

# READING

test devices-read-units {sizes in microns, metres and Magic's scale read alike} -body {
    set devices [::whisk::devices::collect [list [case units]]]
    set lines {}
    dict for {key sources} $devices {
        lappend lines [list $key [lmap source $sources {lindex $source end}]]
    }
    join $lines \n
} -result [join {
    {{sky130_fd_pr__nfet_01v8 0.42 0.15 1} {MN0 MN1 MN2}}
    {{sky130_fd_pr__nfet_01v8 0.65 0.15 1} {MN3 M1004}}
    {{sky130_fd_pr__pfet_01v8_hvt 1.68 0.15 2} MP0}
    {{sky130_fd_pr__special_pfet_01v8_hvt 0.36 0.15 1} X0}
} \n]

test devices-read-garbled {a garbled M line is an error} -body {
    ::whisk::devices::collect [list [case units] [case garbled]]
} -returnCodes error -match glob -result {*garbled.cdl:5: cannot read device line*}

test devices-check-garbled {the check stops on a garbled M line} -body {
    ::whisk::devices::check [list [case garbled]] {tt} -folder $scratch
} -returnCodes error -match glob -result {*garbled.cdl:5: cannot read device line*}

test devices-check-missing {the check stops on a missing CDL file} -body {
    ::whisk::devices::check [list [case units] [case absent]] {tt} -folder $scratch
} -returnCodes error -match glob -result {*absent.cdl: no such file}

test devices-check-path {the check stops when ngspice is not on PATH} -setup {
    set path $env(PATH)
    file mkdir [file join $scratch empty]
    set env(PATH) [file join $scratch empty]
} -body {
    ::whisk::devices::check [list [case units]] {tt} -folder $scratch
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {ngspice is not on PATH}

# RUNS WITH A STAND-IN NGSPICE

# The stand-in prints a current for every ammeter of the deck unless STUB
# asks it to crash, hang, stay silent, drop the last device or print an error.
proc stub {} {
    set folder [file join $::scratch bin]
    file mkdir $folder
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel {#!/bin/sh
case "$STUB" in
crash) kill -SEGV $$ ;;
hang) exec sleep 60 ;;
silent) exit 0 ;;
error) echo "Error: stub failure" ;;
esac
devices=$(sed -n 's/^V\(d[0-9]*\) .*/\1/p' "$2")
if [ "$STUB" = partial ]; then
    devices=$(echo "$devices" | sed '$d')
fi
for device in $devices; do
    echo "i(v$device) = 1.0e-04"
done}
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

proc stubbed {mode body} {
    set path $::env(PATH)
    set ::env(PATH) [stub]:$path
    set ::env(STUB) $mode
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $path
        unset ::env(STUB)
    }
}

proc statuses {result} {
    set lines {}
    dict for {corner outcomes} [dict get $result outcomes] {
        dict for {key outcome} $outcomes {
            lappend lines "[lindex $key 0] [lindex $key 1] $corner\
                [dict get $outcome status] [dict get $outcome detail]"
        }
    }
    return [join $lines \n]
}

# CORNERS

test devices-check-corner {the check stops on a corner the limits file does not have} -body {
    stubbed pass {
        ::whisk::devices::check [list [case units]] {tt nokit} -folder $stubbed
    }
} -returnCodes error -result {nokit is not a corner of signoff/static.limits.toml (tt ss)}

test devices-check-process {the check stops on a corner whose process the kit does not have} -body {
    stubbed pass {
        ::whisk::devices::check [list [case units]] {tt slow} -folder $stubbed \
            -limits [file join $cases nokit.toml]
    }
} -returnCodes error -match glob -result {slow: process nokit is not a section of *sky130.lib.spice}

test devices-check-limits-missing {the check stops when the limits file is missing} -body {
    stubbed pass {
        ::whisk::devices::check [list [case units]] {tt} -folder $stubbed \
            -limits [file join $cases absent.toml]
    }
} -returnCodes error -match glob -result {*absent.toml: no such file}

test devices-check-limits-garbled {the check stops on a limits file that does not parse} -body {
    stubbed pass {
        ::whisk::devices::check [list [case units]] {ss} -folder $stubbed \
            -limits [file join $cases garbled.toml]
    }
} -returnCodes error -match glob -result {*garbled.toml:7: cannot read "vdd = 1.6 V"}

# Each deck is read back from its run folder
proc decks {result} {
    set lines {}
    dict for {corner outcomes} [dict get $result outcomes] {
        set folder [dict get [lindex [dict values $outcomes] 0] folder]
        set text [::whisk::table::contents [file join $folder deck.sp]]
        foreach pattern {{^\.lib \S+ (\S+)$} {^\.temp (\S+)$} {^Vsupply vdd 0 (\S+)$}} {
            if {![regexp -line $pattern $text -> value]} {
                error "$corner deck has no line $pattern"
            }
            lappend lines $corner $value
        }
    }
    return $lines
}

test devices-check-supply {each corner runs at the process, temperature and supply of the limits file} -body {
    stubbed pass {
        decks [::whisk::devices::check [list [case narrow]] {tt ss} -folder $stubbed]
    }
} -result {tt tt tt 25 tt 1.8 ss ss ss 100 ss 1.6}

test devices-stub-pass {every device passes when every current is printed} -body {
    stubbed pass {
        statuses [::whisk::devices::check [list [case narrow]] {tt} -folder $stubbed]
    }
} -result [join {
    {sky130_fd_pr__nfet_01v8 0.36 tt pass 1.0e-04}
    {sky130_fd_pr__pfet_01v8_hvt 0.42 tt pass 1.0e-04}
} \n]

test devices-stub-crash {a crashed run fails every device in it} -body {
    stubbed crash {
        statuses [::whisk::devices::check [list [case narrow]] {tt} -folder $stubbed]
    }
} -result [join {
    {sky130_fd_pr__nfet_01v8 0.36 tt fail ngspice was killed by SIGSEGV}
    {sky130_fd_pr__pfet_01v8_hvt 0.42 tt fail ngspice was killed by SIGSEGV}
} \n]

test devices-stub-hang {a run that outlives the timeout fails} -body {
    stubbed hang {
        statuses [::whisk::devices::check [list [case hvt]] {tt} -folder $stubbed -timeout 1]
    }
} -result {sky130_fd_pr__pfet_01v8_hvt 0.42 tt fail ngspice timed out after 1 s}

test devices-stub-silent {a run that prints nothing fails every device} -body {
    stubbed silent {
        statuses [::whisk::devices::check [list [case narrow]] {tt} -folder $stubbed]
    }
} -result [join {
    {sky130_fd_pr__nfet_01v8 0.36 tt fail no result}
    {sky130_fd_pr__pfet_01v8_hvt 0.42 tt fail no result}
} \n]

test devices-stub-partial {a device with no result fails} -body {
    stubbed partial {
        statuses [::whisk::devices::check [list [case narrow]] {tt} -folder $stubbed]
    }
} -result [join {
    {sky130_fd_pr__nfet_01v8 0.36 tt pass 1.0e-04}
    {sky130_fd_pr__pfet_01v8_hvt 0.42 tt fail no result}
} \n]

test devices-stub-error {an error fails a run even with every current printed} -body {
    stubbed error {
        statuses [::whisk::devices::check [list [case narrow]] {tt} -folder $stubbed]
    }
} -result [join {
    {sky130_fd_pr__nfet_01v8 0.36 tt fail Error: stub failure}
    {sky130_fd_pr__pfet_01v8_hvt 0.42 tt fail Error: stub failure}
} \n]

# RUNNER

proc runner {args} {
    set script [file join $::root whisk checkdevices.tcl]
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

test devices-runner-pass {the runner exits zero when every device loads} -body {
    stubbed pass {
        lindex [runner -folder $stubbed -corners {tt ss} [case units]] 0
    }
} -result 0

test devices-runner-fail {the runner lists the failing devices and exits non-zero} -body {
    stubbed partial {
        lassign [runner -folder $stubbed -corners {tt ss} [case narrow]] code output
    }
    list $code [lmap line [split $output \n] {
        if {![string match FAIL* $line]} continue
        lrange $line 1 6
    }]
} -result {1 {{sky130_fd_pr__pfet_01v8_hvt W 0.42 L 0.15 at} {sky130_fd_pr__pfet_01v8_hvt W 0.42 L 0.15 at}}}

test devices-runner-garbled {the runner exits non-zero on a garbled M line} -body {
    runner -folder $stubbed [case garbled]
} -match glob -result {1 {checkdevices: *garbled.cdl:5: cannot read device line*}}

test devices-runner-corners {the runner takes every corner of the limits file by default} -body {
    stubbed pass {
        lassign [runner -folder $stubbed [case narrow]] code output
    }
    list $code [regexp -inline {corners [^,]*} $output]
} -result {0 {{corners tt ss}}}

test devices-runner-limits {the runner exits non-zero on a limits file that does not parse} -body {
    stubbed pass {
        runner -folder $stubbed -limits [file join $cases garbled.toml] [case narrow]
    }
} -match glob -result {1 {checkdevices: *garbled.toml:7: cannot read "vdd = 1.6 V"}}

test devices-runner-path {the runner exits non-zero when ngspice is not on PATH} -setup {
    set path $env(PATH)
    file mkdir [file join $scratch empty]
    set env(PATH) [file join $scratch empty]
} -body {
    runner -folder $stubbed [case units]
} -cleanup {
    set env(PATH) $path
} -result {1 {checkdevices: ngspice is not on PATH}}

# MODELS

# One check covers the project and the cases, so each corner costs one run
# and each failing device one more.
proc simulated {} {
    if {![info exists ::simulated]} {
        set paths [concat [::whisk::devices::project] \
            [list [case narrow] [case special] [case hvt]]]
        set folder [file join $::scratch models]
        set ::simulated [::whisk::devices::check $paths {tt ss} -folder $folder]
        puts "devices: [dict get $::simulated runs] ngspice runs,\
            [format %.1f [dict get $::simulated seconds]] s"
    }
    return $::simulated
}

proc status {corner model w l} {
    ::whisk::devices::status [simulated] $corner sky130_fd_pr__$model $w $l
}

proc reason {corner model w l} {
    set key [list sky130_fd_pr__$model $w $l 1]
    dict get [simulated] outcomes $corner $key detail
}

test devices-project {every device of every CDL of the project loads at tt and ss} -body {
    set paths [::whisk::devices::project]
    if {![llength $paths]} {
        error "no CDL files in the project"
    }
    set failures {}
    foreach corner {tt ss} {
        foreach key [dict keys [::whisk::devices::collect $paths]] {
            set outcomes [dict get [simulated] outcomes]
            if {![dict exists $outcomes $corner $key]} {
                lappend failures "[::whisk::devices::name $key] at $corner: not run"
            } elseif {[dict get $outcomes $corner $key status] ne "pass"} {
                lappend failures "[::whisk::devices::name $key] at $corner:\
                    [dict get $outcomes $corner $key detail]"
            }
        }
    }
    join $failures \n
} -result {}

test devices-domino {the check covers the domino schematics and their clock driver} -body {
    set paths [lmap path [::whisk::devices::project] {::whisk::table::relative $path}]
    set cells {dinv_1 dnand2_1 dclkdrv_1}
    set keys [dict keys [::whisk::devices::collect [lmap cell $cells {
        file join $root cells $cell $cell.cdl
    }]]]
    concat [lmap cell $cells {expr {"cells/$cell/$cell.cdl" in $paths}}] \
        [list [lsort -unique [lmap key $keys {
            list [::whisk::devices::status [simulated] tt {*}$key] \
                [::whisk::devices::status [simulated] ss {*}$key]
        }]]]
} -result {1 1 1 {{pass pass}}}

# Every committed CDL of a domino cell of the cell table in the given
# libraries, whichever exist, relative to the project
proc domino_views {libraries} {
    set paths {}
    dict for {cell entry} [::whisk::table::table] {
        if {[dict get $entry class] ne "domino"} {
            continue
        }
        foreach library $libraries {
            set path libs/$library/cdl/${library}__$cell.cdl
            if {[file exists [file join $::root $path]]} {
                lappend paths $path
            }
        }
    }
    return $paths
}

test devices-domino-dense {the check covers the dense domino schematics} -body {
    set paths [lmap path [::whisk::devices::project] {::whisk::table::relative $path}]
    set dense [domino_views whisk_sc7t]
    if {![llength $dense]} {
        error "no dense CDL of a domino cell in libs/whisk_sc7t/cdl"
    }
    set failures {}
    foreach path $dense {
        if {$path ni $paths} {
            lappend failures "$path: not in the project's CDL files"
        }
        foreach key [dict keys [::whisk::devices::collect [list [file join $root $path]]]] {
            foreach corner {tt ss} {
                set status [::whisk::devices::status [simulated] $corner {*}$key]
                if {$status ne "pass"} {
                    lappend failures "$path: [::whisk::devices::name $key] at $corner: $status"
                }
            }
        }
    }
    list [expr {"libs/whisk_sc7t/cdl/whisk_sc7t__dinv_1.cdl" in $dense}] \
        [expr {"libs/whisk_sc7t/cdl/whisk_sc7t__dnand2_1.cdl" in $dense}] [join $failures \n]
} -result {1 1 {}}

# The domino cells run in a supply domain of their own, so their drawn
# views, source and dense, are loaded once more at its corners
test devices-domino-corners {the domino views load at the corners of the domino domain} -body {
    set paths [domino_views {whisk_sc8t whisk_sc7t}]
    set result [::whisk::devices::check [lmap path $paths {file join $root $path}] {tt ss} \
        -folder [file join $scratch domino] -limits [file join $root signoff domino.limits.toml]]
    set drawn [lmap cell {dinv_1 dnand2_1 dclkdrv_1} {
        expr {"libs/whisk_sc8t/cdl/whisk_sc8t__$cell.cdl" in $paths}
    }]
    list {*}$drawn [expr {[dict size [dict get $result devices]] > 0}] \
        [join [::whisk::devices::failures $result] \n]
} -result {1 1 1 1 {}}

test devices-narrow {nfet_01v8 at W 0.36 has no bin} -body {
    list [status tt nfet_01v8 0.36 0.15] [status ss nfet_01v8 0.36 0.15] \
        [reason tt nfet_01v8 0.36 0.15]
} -match glob -result {fail fail {*could not find a valid modelname*}}

test devices-special-short {special_nfet_01v8 at W 0.36, L 0.15 loads} -body {
    list [status tt special_nfet_01v8 0.36 0.15] [status ss special_nfet_01v8 0.36 0.15]
} -result {pass pass}

test devices-special-long {special_nfet_01v8 at W 0.36, L 0.5 has no bin} -body {
    list [status tt special_nfet_01v8 0.36 0.5] [status ss special_nfet_01v8 0.36 0.5] \
        [reason ss special_nfet_01v8 0.36 0.5]
} -match glob -result {fail fail {*could not find a valid modelname*}}

test devices-hvt {pfet_01v8_hvt at W 0.42, L 0.5 loads at tt and fails at ss} -body {
    list [status tt pfet_01v8_hvt 0.42 0.5] [status ss pfet_01v8_hvt 0.42 0.5] \
        [reason ss pfet_01v8_hvt 0.42 0.5]
} -match glob -result {pass fail {*Pclm*}}

cleanupTests
