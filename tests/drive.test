package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies drive.tcl]
set cases [file join $root tests cases drive]
set scratch [file join $root build studies drive test]
file mkdir $scratch

proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a script with the bench reading netlists, figures and the report
# from the given folders.
proc within {folder body} {
    set saved [list $::whisk::drive::folder $::whisk::drive::report]
    set ::whisk::drive::folder $folder
    set ::whisk::drive::report [file join $::scratch drive_hd.rst]
    try {
        uplevel 1 $body
    } finally {
        lassign $saved ::whisk::drive::folder ::whisk::drive::report
    }
}

# SIDE VECTORS

proc vectors {name} {
    set cell [::whisk::drive::cell $name]
    set result {}
    foreach pin [dict get $cell inputs] {
        lappend result $pin [::whisk::drive::vectors [dict get $cell function] \
            [dict get $cell inputs] [lindex [dict get $cell outputs] 0] $pin]
    }
    return $result
}

test drive-vectors-inv {inv_1 has one vector, with no side input} -body {
    vectors inv_1
} -result {A {{}}}

test drive-vectors-nand2 {each pin of nand2_1 needs the other high} -body {
    vectors nand2_1
} -result {A {{B 1}} B {{A 1}}}

test drive-vectors-aoi21 {B1 of aoi21_1 moves Y under three vectors} -body {
    vectors aoi21_1
} -result {A1 {{A2 1 B1 0}} A2 {{A1 1 B1 0}} B1 {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}}

test drive-vectors-garbled {a function with an unknown operator is an error} -body {
    ::whisk::drive::vectors {Y = !(A + B)} {A B} Y A
} -returnCodes error -result {"!(A + B)" holds "+"}

test drive-cell-domino {a domino cell is refused} -body {
    ::whisk::drive::cell dinv_1
} -returnCodes error -match glob -result {dinv_1 is a domino cell*}

# CORNERS

test drive-corners {the corners come from signoff/static.limits.toml} -body {
    dict map {name corner} [::whisk::drive::corners] {
        list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }
} -result {tt {tt 1.8 25} ss {ss 1.6 100}}

test drive-corners-garbled {a corner line that does not parse is an error} -body {
    ::whisk::drive::corners [file join $cases limits.toml]
} -returnCodes error -match glob -result {*limits.toml:6: cannot read "vdd = 1.8 V"}

# DECK

proc measured {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^meas tran (\S+)} $line -> name] || [regexp {^print (\S+)$} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

test drive-deck-names {the deck measures or prints every name the reader expects, once} -body {
    within $cases {
        set plan [::whisk::drive::plan {inv_1 nand2_1 aoi21_1}]
        set text [::whisk::drive::deck [dict get [::whisk::drive::corners] ss] $plan]
    }
    set expected [concat [::whisk::drive::names $plan] [::whisk::drive::checks $plan]]
    set printed [lsearch -all -inline -not -glob [measured $text] *_charge]
    list [llength $expected] [expr {[lsort $expected] eq [lsort $printed]}] \
        [llength [lsearch -all [split $text \n] .lib*]] \
        [llength [lsearch -all [split $text \n] ".option gmin=1e-15"]] \
        [llength [lsearch -all [split $text \n] ".temp 100"]]
} -result {268 1 1 1 1}

test drive-deck-aoi21 {B1 of aoi21_1 has a bench for each vector, side and load} -body {
    set plan [::whisk::drive::plan {aoi21_1}]
    lsort [lmap bench [dict get $plan benches] {
        if {[dict get $bench pin] ne "B1"} continue
        dict get $bench name
    }]
} -result {ours_aoi21_1_00r_10ff ours_aoi21_1_00r_fo4 ours_aoi21_1_01r_10ff ours_aoi21_1_01r_fo4\
    ours_aoi21_1_10r_10ff ours_aoi21_1_10r_fo4 peer_aoi21_1_00r_10ff peer_aoi21_1_00r_fo4\
    peer_aoi21_1_01r_10ff peer_aoi21_1_01r_fo4 peer_aoi21_1_10r_10ff peer_aoi21_1_10r_fo4}

# READER

set names {ours_inv_1_r_10ff_tphl ours_inv_1_r_10ff_tplh ours_inv_1_r_10ff_energy ours_inv_1_0_leakage}

test drive-read-good {every expected name is read from meas and print lines} -body {
    ::whisk::drive::parse [case good.out] $names
} -result {ours_inv_1_r_10ff_tphl 5.594907e-11 ours_inv_1_r_10ff_tplh 1.096274e-10\
    ours_inv_1_r_10ff_energy 3.887874e-14 ours_inv_1_0_leakage 1.15615e-13}

test drive-read-missing {a missing measurement fails, naming it} -body {
    ::whisk::drive::parse [case missing.out] $names
} -returnCodes error -result {no result for ours_inv_1_r_10ff_tplh}

test drive-read-garbled {a garbled result line fails, quoting it} -body {
    ::whisk::drive::parse [case garbled.out] $names
} -returnCodes error -result {garbled result line\
    "ours_inv_1_r_10ff_tplh=  1.09#274e-10 targ=  2.242962e-09 trig=  2.133335e-09"}

test drive-read-nan {a value that is not a number fails} -body {
    ::whisk::drive::parse [case nan.out] $names
} -returnCodes error -result {garbled result line "ours_inv_1_0_leakage = nan"}

test drive-read-twice {a name printed twice fails} -body {
    ::whisk::drive::parse [case twice.out] $names
} -returnCodes error -result {ours_inv_1_0_leakage printed twice}

test drive-read-error {an ngspice error line fails the run} -body {
    ::whisk::drive::parse [case error.out] $names
} -returnCodes error -match glob -result {ngspice: Error: measure  ours_inv_1_r_10ff_tplh  trig(TRIG) : out of interval
ngspice: meas tran ours_inv_1_r_10ff_tplh * failed!
no result for ours_inv_1_r_10ff_tplh}

test drive-read-follow {an error line of the kind that follows another still fails} -body {
    ::whisk::drive::parse "Error on line 3 :\n[case good.out]" $names
} -returnCodes error -result {ngspice: Error on line 3 :}

test drive-read-reason {a failed run fails even with every result printed} -body {
    ::whisk::drive::parse [case good.out] $names "ngspice exited with status 1"
} -returnCodes error -result {ngspice exited with status 1}

# RUNS WITH A STAND-IN NGSPICE

# The stand-in prints the case output named by STUB_LOG and exits with
# STUB_STATUS, or hangs when STUB_STATUS is hang.
proc stub {} {
    set folder [file join $::scratch bin]
    file mkdir $folder
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel {#!/bin/sh
if [ "$STUB_STATUS" = hang ]; then
    exec sleep 60
fi
cat "$STUB_LOG"
exit "$STUB_STATUS"}
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

proc stubbed {log status body} {
    set path $::env(PATH)
    set ::env(PATH) [stub]:$path
    set ::env(STUB_LOG) [file join $::cases $log]
    set ::env(STUB_STATUS) $status
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $path
        unset ::env(STUB_LOG) ::env(STUB_STATUS)
    }
}

test drive-run-status {a run that exits non-zero fails} -body {
    stubbed good.out 3 {
        lassign [::whisk::drive::simulate [file join $scratch status] "* deck"] output reason
    }
    ::whisk::drive::parse $output $names $reason
} -returnCodes error -result {ngspice exited with status 3}

test drive-run-hang {a run that outlives the timeout fails} -body {
    stubbed good.out hang {
        lassign [::whisk::drive::simulate [file join $scratch hang] "* deck" 1] output reason
    }
    ::whisk::drive::parse $output $names $reason
} -returnCodes error -match glob -result {ngspice timed out after 1 s
no result for *}

test drive-run-clean {a clean run is read, and its output kept in its folder} -body {
    stubbed good.out 0 {
        lassign [::whisk::drive::simulate [file join $scratch clean] "* deck"] output reason
    }
    list [dict size [::whisk::drive::parse $output $names $reason]] \
        [file exists [file join $scratch clean output.log]] \
        [file exists [file join $scratch clean .spiceinit]]
} -result {4 1 1}

test drive-run-path {the run stops when ngspice is not on PATH} -setup {
    set path $env(PATH)
    file mkdir [file join $scratch empty]
    set env(PATH) [file join $scratch empty]
} -body {
    ::whisk::drive::simulate [file join $scratch path] "* deck"
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {ngspice is not on PATH}

# RATIOS

test drive-worst-order {the greatest of unequal values is picked in either order} -body {
    list [::whisk::table::worst {a 1.2 b 1.05}] [::whisk::table::worst {b 1.05 a 1.2}] \
        [::whisk::table::worst {a 1.05 b 1.2}] [::whisk::table::worst {b 1.2 a 1.05}]
} -result {a a b b}

test drive-worst-equal {equal values go to the first key in sorted order} -body {
    list [::whisk::table::worst {01r 1.1 00r 1.1}] [::whisk::table::worst {00r 1.1 01r 1.1}]
} -result {00r 00r}

# Figures of every name at 10 ps (or 10 fJ, 10 pA), with some of ours set
proc figures {names {changes {}}} {
    set values {}
    foreach name $names {
        dict set values $name 1e-11
    }
    return [dict merge $values $changes]
}

proc reversed {values} {
    set result {}
    foreach key [lreverse [dict keys $values]] {
        dict set result $key [dict get $values $key]
    }
    return $result
}

test drive-worst-vector {B1 of aoi21_1 is judged on its worst vector, in either order} -body {
    set names [::whisk::drive::names [::whisk::drive::plan {aoi21_1}]]
    set values [figures $names {
        ours_aoi21_1_00r_10ff_tplh 1.05e-11
        ours_aoi21_1_01r_10ff_tplh 1.2e-11
        ours_aoi21_1_000_leakage 3e-11
        peer_aoi21_1_011_leakage 2e-11
    }]
    lmap values [list $values [reversed $values]] {
        set gated [dict get [::whisk::drive::compare {aoi21_1} [list tt $values]] gated]
        lmap key {drive:aoi21_1:B1:tt:10fF:tpLH drive:aoi21_1:tt:leakage} {
            set entry [dict get $gated $key]
            list [format %.3f [dict get $entry ratio]] [dict get $entry vector]
        }
    }
} -result [lrepeat 2 {{1.200 01r} {1.500 all}}]

# GATE

test drive-gate-over {a ratio just over 1.10 without a row fails} -body {
    ::whisk::drive::gate {drive:nand2_1:A:tt:10fF:tpLH {ratio 1.101}} {}
} -result {{drive:nand2_1:A:tt:10fF:tpLH 1.101 has no row in signoff/pending}}

test drive-gate-limit {a ratio of exactly 1.10 needs no row} -body {
    set ratio [::whisk::drive::ratio 1.1e-11 1e-11]
    ::whisk::drive::gate [list drive:nand2_1:A:tt:10fF:tpLH [list ratio $ratio]] {}
} -result {}

test drive-gate-row {a ratio over 1.10 with its row passes} -body {
    ::whisk::drive::gate {drive:nand2_1:A:tt:10fF:tpLH {ratio 1.25}} \
        {drive:nand2_1:A:tt:10fF:tpLH {pull-up narrower than the peer's}}
} -result {}

test drive-gate-stale {a row whose ratio is within 1.10, or that names no ratio, fails} -body {
    ::whisk::drive::gate {drive:nand2_1:A:tt:10fF:tpLH {ratio 1.05}} \
        {drive:nand2_1:A:tt:10fF:tpLH reason drive:nand2_1:C:tt:10fF:tpLH reason}
} -result {{drive:nand2_1:A:tt:10fF:tpLH 1.050 is within the limit (stale row in signoff/pending)}\
    {drive:nand2_1:C:tt:10fF:tpLH is not a ratio of the bench (stale row in signoff/pending)}}

test drive-rows {only drive: rows are read from the pending list} -body {
    ::whisk::drive::rows [file join $cases pending]
} -result {drive:nand2_1:A:tt:10fF:tpLH {pull-up narrower than the peer's}\
    drive:inv_1:tt:leakage {pull-up longer than the peer's}}

# REPORT

proc corner {folder corner values} {
    file mkdir [file join $folder $corner]
    set channel [open [file join $folder $corner figures.txt] w]
    dict for {name value} $values {
        puts $channel "$name = $value"
    }
    close $channel
}

test drive-report-gate {the report is written and the run fails on a ratio without a row} -body {
    set folder [file join $scratch report]
    file delete -force $folder [file join $scratch drive_hd.rst]
    set names [::whisk::drive::names [::whisk::drive::plan {inv_1}]]
    corner $folder tt [figures $names]
    corner $folder ss [figures $names {ours_inv_1_r_fo4_trise 1.2e-11}]
    within $folder {
        set status [::whisk::drive::main {report inv_1}]
    }
    set channel [open [file join $scratch drive_hd.rst]]
    set text [read $channel]
    close $channel
    list $status [string match ".. Generated by make compare-drive*" $text] \
        [regexp {drive:inv_1:A:ss:FO4:trise +1\.200 +no row in signoff/pending} $text] \
        [regexp {\*\*1\.200\*\*} $text]
} -result {1 1 1 1}

test drive-report-built {the report is written under build/, never over the committed one} -body {
    ::whisk::table::relative $::whisk::drive::report
} -result build/reports/drive_hd.rst

# COMMIT

# Runs a script with the bench's root in a throw-away repository of one
# committed file, with build/ ignored
proc committed {body} {
    set folder [file join $::scratch repository]
    file delete -force $folder
    file mkdir $folder
    set previous [pwd]
    cd $folder
    try {
        exec git init -q
        foreach {name text} {.gitignore build/ notes.txt first} {
            set channel [open $name w]
            puts $channel $text
            close $channel
        }
        exec git add .gitignore notes.txt
        exec git -c user.name=drive -c user.email=drive@localhost -c commit.gpgsign=false \
            commit -q -m "Test repository"
        set hash [exec git rev-parse --short HEAD]
    } finally {
        cd $previous
    }
    set saved $::whisk::drive::root
    set ::whisk::drive::root $folder
    try {
        uplevel 1 $body
    } finally {
        set ::whisk::drive::root $saved
    }
    return $hash
}

test drive-commit-clean {a clean checkout with a built report is named by its hash alone} -body {
    set hash [committed {
        file mkdir [file join $::whisk::drive::root build reports]
        close [open [file join $::whisk::drive::root build reports drive_hd.rst] w]
        set name [::whisk::drive::commit]
    }]
    expr {$name eq $hash ? "hash" : $name}
} -result hash

test drive-commit-changed {a changed tracked file is named} -body {
    set hash [committed {
        set channel [open [file join $::whisk::drive::root notes.txt] a]
        puts $channel second
        close $channel
        set name [::whisk::drive::commit]
    }]
    expr {$name eq "$hash with uncommitted changes" ? "changed" : $name}
} -result changed

test drive-commit-untracked {a new untracked file is named} -body {
    set hash [committed {
        close [open [file join $::whisk::drive::root draft.txt] w]
        set name [::whisk::drive::commit]
    }]
    expr {$name eq "$hash with uncommitted changes" ? "changed" : $name}
} -result changed

test drive-commit-outside {a root outside any git work tree fails} -setup {
    set folder [file join $scratch outside]
    file delete -force $folder
    file mkdir $folder
    set saved $::whisk::drive::root
    set ::whisk::drive::root $folder
    set env(GIT_CEILING_DIRECTORIES) $scratch
} -body {
    ::whisk::drive::commit
} -cleanup {
    set ::whisk::drive::root $saved
    unset env(GIT_CEILING_DIRECTORIES)
} -returnCodes error -match glob -result {cannot read the commit: *not a git repository*}

test drive-report-missing {the report stops when a corner has no figures} -body {
    set folder [file join $scratch report]
    file delete -force [file join $folder ss]
    within $folder {
        ::whisk::drive::main {report inv_1}
    }
} -returnCodes error -match glob -result {*ss/figures.txt: no such file (run make compare-drive)}

cleanupTests
