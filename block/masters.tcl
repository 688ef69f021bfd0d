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

foreach name {ODB LIBRARY CELLS} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        fail "$name is not set"
    }
}
set path $::env(ODB)
set library $::env(LIBRARY)
set cells [regexp -all -inline {\S+} $::env(CELLS)]
foreach cell $cells {
    if {![regexp {^[A-Za-z]\w*$} $cell] || [string match ${library}__* $cell]} {
        fail "CELLS holds \"$cell\", which is not the short name of a cell"
    }
}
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

set foreign {}
dict for {master count} [lsort -stride 2 $counts] {
    if {![string match ${library}__* $master] && $master ni $kit_allowed} {
        lappend foreign "$master ($count)"
    }
    puts [format "masters: %6d %s" $count $master]
}
if {[llength $foreign]} {
    fail "[$block getName] uses masters that are not of $library: [join $foreign {, }]"
}

# EVERY ROW CELL
set missing {}
foreach cell $cells {
    if {![dict exists $counts ${library}__$cell]} {
        lappend missing $cell
    }
}
if {[llength $missing]} {
    fail "[$block getName] lacks row cells of $library: [join $missing {, }]"
}
puts "masters: PASS [$block getName] uses every row cell of $library ([join $cells {, }]) and no master but those and the kit's tap and fill cells"
