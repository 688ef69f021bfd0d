# The kit's tap and fill cells stand in until tapfill_1 exists
set kit_allowed {
    sky130_fd_sc_hd__tapvpwrvgnd_1
    sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2
    sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
}

proc fail {message} {
    puts "masters: FAIL $message"
    exit 1
}

foreach name {ODB LIBRARY} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set path $::env(ODB)
set library $::env(LIBRARY)
if {![file isfile $path]} {
    fail "$path does not exist"
}
if {[catch {read_db $path} message]} {
    fail "$path cannot be read: $message"
}
set block [ord::get_db_block]
if {$block eq "NULL"} {
    fail "$path holds no block"
}

# COUNT INSTANCES BY MASTER
set counts {}
foreach instance [$block getInsts] {
    dict incr counts [[$instance getMaster] getName]
}
if {![dict size $counts]} {
    fail "[$block getName] has no instance"
}

set own 0
set foreign {}
dict for {master count} [lsort -stride 2 $counts] {
    if {[string match ${library}__* $master]} {
        incr own $count
    } elseif {$master ni $kit_allowed} {
        lappend foreign "$master ($count)"
    }
    puts [format "masters: %6d %s" $count $master]
}
if {[llength $foreign]} {
    fail "[$block getName] uses masters that are not of $library: [join $foreign {, }]"
}
if {!$own} {
    fail "[$block getName] has no cell of $library"
}
puts "masters: PASS [$block getName] uses only $library cells and the kit's tap and fill cells"
