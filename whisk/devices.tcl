source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::whisk::devices {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable prefix sky130_fd_pr__
    variable scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    variable state
    variable jobs

    # ngspice lines that follow an error and say nothing about it
    variable noise {^error on line|interrupted|empty netlist|no simulations|^fatal error: detected|^doanalyses}
}

# READING

proc ::whisk::devices::project {} {
    variable root
    set paths [concat \
        [glob -nocomplain -directory $root cells/*/*.cdl] \
        [glob -nocomplain -directory $root libs/*/cdl/*.cdl]]
    return [lsort $paths]
}

proc ::whisk::devices::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa suffix]} {
        error "\"$text\" is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        set factor 1
    } elseif {[string match meg* $suffix]} {
        set factor 1e6
    } elseif {[string match mil* $suffix]} {
        set factor 25.4e-6
    } elseif {[dict exists $scales [string index $suffix 0]]} {
        set factor [dict get $scales [string index $suffix 0]]
    } else {
        error "\"$text\" has an unknown scale"
    }
    return [expr {$mantissa * $factor}]
}

proc ::whisk::devices::microns {text} {
    set value [number $text]

    # The kit's CDL gives microns, either plain (0.42) or with Magic's
    # micro suffix on a 1e-6 scale (420000u). Other writers give metres
    # (420n, 0.42u). No device is under 10 nm or over 1 mm, so the size of
    # the value tells the two apart.
    if {$value < 1e-3} {
        set value [expr {$value * 1e6}]
    }
    if {$value < 0.01} {
        error "\"$text\" is not a device size"
    }
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

proc ::whisk::devices::lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # continuations and comments
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        regsub {\s\$.*$} $raw {} raw
        set raw [string trim $raw]
        if {$raw eq "" || [string index $raw 0] eq "*"} {
            continue
        }
        if {[string index $raw 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $raw 1 end]"
            continue
        }
        lappend lines [list $number $raw]
    }
    return $lines
}

proc ::whisk::devices::model {name} {
    variable prefix
    set name [string tolower $name]
    if {![string match $prefix* $name]} {
        set name $prefix$name
    }
    return $name
}

proc ::whisk::devices::kind {model} {
    if {[string match *pfet* $model]} {
        return p
    }
    if {[string match *nfet* $model]} {
        return n
    }
    error "$model is not a MOS model"
}

# Takes the words of an M line, or of an X line that places a kit FET,
# with nodes, model and parameters in that order.
proc ::whisk::devices::device {words} {
    if {[llength $words] < 6} {
        error "too few fields"
    }
    foreach word [lrange $words 1 5] {
        if {[string match *=* $word]} {
            error "\"$word\" stands where a node or the model belongs"
        }
    }
    set model [model [lindex $words 5]]
    kind $model

    set parameters {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
            error "\"$word\" is not a parameter"
        }
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "no $key="
        }
    }

    set fingers 1
    if {[dict exists $parameters nf]} {
        set fingers [number [dict get $parameters nf]]
        if {$fingers != round($fingers) || $fingers < 1} {
            error "nf=[dict get $parameters nf] is not a finger count"
        }
        set fingers [expr {int($fingers)}]
    }
    return [dict create model $model \
        w [microns [dict get $parameters w]] \
        l [microns [dict get $parameters l]] \
        nf $fingers]
}

proc ::whisk::devices::parse {path} {
    variable prefix
    set devices {}
    set cell ""
    foreach line [lines $path] {
        lassign $line number text
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
        set first [string tolower [lindex $words 0]]

        # hierarchy, or a kit FET placed as a subcircuit (Magic's extraction)
        set place 0
        if {[string match x* $first]} {
            set master ""
            foreach word $words {
                if {![string match *=* $word]} {
                    set master [string tolower $word]
                }
            }
            set place [string match $prefix*fet* $master]
        }

        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {$first in {.include .inc .lib}} {
            error "$path:$number: $first is not followed, list the file itself"
        } elseif {[string match m* $first] || $place} {
            if {[catch {device $words} device]} {
                error "$path:$number: cannot read device line ($device): $text"
            }
            dict set device source "$path:$number $cell [lindex $words 0]"
            lappend devices $device
        }
    }
    return $devices
}

# Returns a dict from {model W L nf} to the places that use it, sorted by
# model, W and L.
proc ::whisk::devices::collect {paths} {
    set devices {}
    foreach path $paths {
        foreach device [parse $path] {
            set key [list [dict get $device model] [dict get $device w] \
                [dict get $device l] [dict get $device nf]]
            dict lappend devices $key [dict get $device source]
        }
    }
    set keys [dict keys $devices]
    set keys [lsort -real -index 2 $keys]
    set keys [lsort -real -index 1 $keys]
    set keys [lsort -index 0 $keys]
    set sorted {}
    foreach key $keys {
        dict set sorted $key [dict get $devices $key]
    }
    return $sorted
}

proc ::whisk::devices::name {key} {
    lassign $key model w l fingers
    set text "$model W $w L $l"
    if {$fingers != 1} {
        append text " nf $fingers"
    }
    return $text
}

# DECKS

proc ::whisk::devices::library {} {
    set kit /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set kit $::env(PDK_ROOT)
    }
    set path [file join $kit sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "$path: no such file (is PDK_ROOT set?)"
    }
    return $path
}

proc ::whisk::devices::sections {} {
    set channel [open [library]]
    set text [read $channel]
    close $channel
    set names {}
    foreach {match name} [regexp -all -inline -line -nocase {^\.lib\s+(\S+)} $text] {
        lappend names $name
    }
    return $names
}

# Writes one operating point of every device in the list, each on its own
# ammeter Vd<index>, with index and key pairs as given. The corner is one of
# ::whisk::table::corners, and its process names the section of the models.
proc ::whisk::devices::deck {path corner devices} {
    set lines [list \
        "* whisk device bins, [dict get $corner name] [dict get $corner vdd] V [dict get $corner temp] C" \
        ".lib [library] [dict get $corner process]" \
        ".option gmin=1e-15" \
        ".temp [dict get $corner temp]" \
        "Vsupply vdd 0 [dict get $corner vdd]"]

    # devices fully on
    set prints {}
    foreach {index key} $devices {
        lassign $key model w l fingers
        set size "w=$w l=$l"
        if {$fingers != 1} {
            append size " nf=$fingers"
        }
        lappend lines "* [name $key]"
        if {[kind $model] eq "n"} {
            lappend lines "Vd$index vdd d$index 0"
            lappend lines "Xd$index d$index vdd 0 0 $model $size"
        } else {
            lappend lines "Vd$index d$index 0 0"
            lappend lines "Xd$index d$index 0 vdd vdd $model $size"
        }
        lappend prints "print i(vd$index)"
    }

    lappend lines .control op {*}$prints .endc .end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# RUNS

proc ::whisk::devices::program {} {
    if {![info exists ::env(PATH)]} {
        return ""
    }
    foreach folder [split $::env(PATH) :] {
        if {$folder eq ""} {
            set folder .
        }
        set path [file join $folder ngspice]
        if {[file isfile $path] && [file executable $path]} {
            return [file normalize $path]
        }
    }
    return ""
}

# The kit's spinit sets ng_nomodcheck, which would hide the negative Pclm of
# pfet_01v8_hvt at ss, so every run folder forces the model check back on.
proc ::whisk::devices::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nunset ng_nomodcheck\nset num_threads=1"
    close $channel
}

# Starts ngspice on a deck in its run folder and calls the command with the
# output and the reason the run failed, empty when ngspice exited cleanly.
proc ::whisk::devices::spawn {program folder deck timeout command} {
    variable jobs
    set job [incr jobs(serial)]
    set previous [pwd]
    cd $folder
    set failed [catch {
        open |[list $program -b $deck < /dev/null 2>@1] r
    } channel]
    cd $previous
    if {$failed} {
        after 0 [list {*}$command "" "cannot start ngspice: $channel"]
        return
    }

    fconfigure $channel -blocking 0
    set jobs($job) [dict create channel $channel output "" command $command \
        timeout $timeout \
        timer [after [expr {int($timeout * 1000)}] [list ::whisk::devices::expire $job]]]
    fileevent $channel readable [list ::whisk::devices::receive $job]
}

proc ::whisk::devices::receive {job} {
    variable jobs
    set channel [dict get $jobs($job) channel]
    dict append jobs($job) output [read $channel]
    if {![eof $channel]} {
        return
    }

    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set reason ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set reason "ngspice exited with status [lindex $code 2]"}
            CHILDKILLED {set reason "ngspice was killed by [lindex $code 2]"}
            default {set reason "ngspice failed: $message"}
        }
    }
    done $job $reason
}

# Kills a run that outlives the timeout. The channel is closed without
# waiting, so a stray child that holds the pipe cannot stall the check.
proc ::whisk::devices::expire {job} {
    variable jobs
    set channel [dict get $jobs($job) channel]
    fileevent $channel readable {}
    catch {dict append jobs($job) output [read $channel]}
    foreach process [pid $channel] {
        catch {exec kill -KILL $process}
    }
    catch {close $channel}
    dict set jobs($job) timer ""
    done $job "ngspice timed out after [dict get $jobs($job) timeout] s"
}

proc ::whisk::devices::done {job reason} {
    variable jobs
    set record $jobs($job)
    unset jobs($job)
    if {[dict get $record timer] ne ""} {
        after cancel [dict get $record timer]
    }
    {*}[dict get $record command] [dict get $record output] $reason
}

proc ::whisk::devices::launch {corner indices} {
    variable state
    set serial [incr state(runs)]
    set folder [file join $state(folder) $corner-$serial]
    file delete -force $folder
    file mkdir $folder
    spiceinit $folder

    set devices {}
    foreach index $indices {
        lappend devices $index [lindex $state(keys) $index]
    }
    deck [file join $folder deck.sp] [dict get $state(corners) $corner] $devices

    set state(run,$serial) [dict create corner $corner indices $indices folder $folder]
    incr state(running)
    spawn $state(program) $folder deck.sp $state(timeout) \
        [list ::whisk::devices::finish $serial]
}

proc ::whisk::devices::errors {output} {
    set found {}
    set lines [split $output \n]
    set pattern {(?i)\m(error|fatal|abort|aborted|cannot|could not|interrupted|no such|not found|undefined|unknown|singular|failed)\M}
    for {set number 0} {$number < [llength $lines]} {incr number} {
        if {[regexp $pattern [lindex $lines $number]]} {
            lappend found $number
        }
    }
    return $found
}

proc ::whisk::devices::finish {serial output failure} {
    variable state
    variable noise
    set run $state(run,$serial)
    unset state(run,$serial)
    incr state(running) -1
    set corner [dict get $run corner]
    set indices [dict get $run indices]
    set folder [dict get $run folder]
    set log [open [file join $folder output.log] w]
    puts -nonewline $log $output
    close $log

    # results
    set values {}
    foreach {match index value} [regexp -all -inline -line \
            {^i\(vd([0-9]+)\)\s*=\s*(\S+)\s*$} $output] {
        dict set values $index $value
    }

    # errors, and the devices they name
    set lines [split $output \n]
    set numbers [errors $output]
    set messages {}
    set named {}
    foreach number $numbers {
        set line [string trim [lindex $lines $number]]
        if {![regexp -nocase $noise $line]} {
            lappend messages $line
        }
        foreach text [lrange $lines $number [expr {$number + 1}]] {
            foreach {match index} [regexp -all -inline {\mxd([0-9]+)(?:[.:\s]|$)} $text] {
                if {$index in $indices && $index ni $named} {
                    lappend named $index
                }
            }
        }
    }
    set reason $failure
    if {[llength $messages]} {
        set text [join [lsort -unique $messages] "; "]
        set reason [expr {$reason eq "" ? $text : "$reason: $text"}]
    } elseif {$reason eq "" && [llength $numbers]} {
        set reason [string trim [lindex $lines [lindex $numbers 0]]]
    }

    # A clean run passes every device that printed a sane current. Otherwise
    # a device named by the error fails and the rest run again, and an
    # unnamed failure splits the group in two.
    if {$reason eq ""} {
        foreach index $indices {
            set value ""
            if {[dict exists $values $index]} {
                set value [dict get $values $index]
            }
            if {[sane $value]} {
                record $corner $index pass $value $folder
            } elseif {$value eq ""} {
                record $corner $index fail "no result" $folder
            } else {
                record $corner $index fail "current $value" $folder
            }
        }
    } elseif {[llength $indices] == 1} {
        record $corner [lindex $indices 0] fail $reason $folder
    } elseif {[llength $named] == 1} {
        record $corner [lindex $named 0] fail $reason $folder
        set rest [lsearch -all -inline -not -exact $indices [lindex $named 0]]
        lappend state(pending) [list $corner $rest]
    } else {
        set half [expr {[llength $indices] / 2}]
        lappend state(pending) [list $corner [lrange $indices 0 $half-1]]
        lappend state(pending) [list $corner [lrange $indices $half end]]
    }
    set state(event) $serial
}

proc ::whisk::devices::sane {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {$value > 0 && $value < 1}} sane]} {
        return 0
    }
    return $sane
}

proc ::whisk::devices::record {corner index status detail folder} {
    variable state
    dict set state(outcomes) $corner [lindex $state(keys) $index] \
        [dict create status $status detail $detail folder $folder]
}

# CHECK

# Loads every device of the CDL files at every named corner of the limits
# file and returns a dict: devices (from collect), outcomes (corner, then
# key, then status pass or fail with detail and run folder), runs and seconds.
proc ::whisk::devices::check {paths corners args} {
    variable root
    variable state
    set options [dict create -folder [file join $root build devices check] \
        -jobs 2 -timeout 300 -limits $::whisk::table::limits]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    if {![string is integer -strict [dict get $options -jobs]] || [dict get $options -jobs] < 1} {
        error "-jobs must be a whole number of 1 or more"
    }
    if {![string is double -strict [dict get $options -timeout]] || [dict get $options -timeout] <= 0} {
        error "-timeout must be a positive number of seconds"
    }
    if {![llength $paths]} {
        error "no CDL files"
    }

    set devices [collect $paths]
    set program [program]
    if {$program eq ""} {
        error "ngspice is not on PATH"
    }
    if {![llength $corners]} {
        error "no corners"
    }
    set limits [dict get $options -limits]
    set known [::whisk::table::corners $limits]
    set sections [sections]
    set chosen {}
    foreach name $corners {
        if {![dict exists $known $name]} {
            error "$name is not a corner of [::whisk::table::relative $limits] ([dict keys $known])"
        }
        set process [dict get $known $name process]
        if {$process ni $sections} {
            error "$name: process $process is not a section of [library]"
        }
        dict set chosen $name [dict get $known $name]
    }

    array unset state
    set state(program) $program
    set state(corners) $chosen
    set state(folder) [file normalize [dict get $options -folder]]
    set state(timeout) [dict get $options -timeout]
    set state(keys) [dict keys $devices]
    set state(runs) 0
    set state(running) 0
    set state(outcomes) {}
    set state(pending) {}
    set all {}
    for {set index 0} {$index < [llength $state(keys)]} {incr index} {
        lappend all $index
    }
    if {[llength $all]} {
        foreach corner $corners {
            lappend state(pending) [list $corner $all]
        }
    }
    file mkdir $state(folder)

    # pool of ngspice processes
    set start [clock milliseconds]
    set jobs [dict get $options -jobs]
    while {[llength $state(pending)] || $state(running)} {
        while {$state(running) < $jobs && [llength $state(pending)]} {
            set state(pending) [lassign $state(pending) next]
            launch {*}$next
        }
        vwait ::whisk::devices::state(event)
    }

    set outcomes {}
    foreach corner $corners {
        foreach key $state(keys) {
            dict set outcomes $corner $key [dict get $state(outcomes) $corner $key]
        }
    }
    return [dict create devices $devices outcomes $outcomes runs $state(runs) \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Returns one line for every device that fails at a corner.
proc ::whisk::devices::failures {result} {
    set lines {}
    dict for {corner outcomes} [dict get $result outcomes] {
        dict for {key outcome} $outcomes {
            if {[dict get $outcome status] eq "pass"} {
                continue
            }
            set sources [dict get $result devices $key]
            set place [lindex $sources 0]
            if {[llength $sources] > 1} {
                append place " and [expr {[llength $sources] - 1}] more"
            }
            lappend lines "[name $key] at $corner: [dict get $outcome detail]\
                (in $place, run [dict get $outcome folder])"
        }
    }
    return $lines
}

proc ::whisk::devices::status {result corner model w l {fingers 1}} {
    set key [list $model $w $l $fingers]
    if {![dict exists $result outcomes $corner $key]} {
        return missing
    }
    return [dict get $result outcomes $corner $key status]
}
