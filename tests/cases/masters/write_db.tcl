foreach name {TECH_LEF KIT_LEF OWN_LEF NETLIST TOP ODB} {
    if {![info exists ::env($name)]} {
        puts stderr "write_db: $name is not set"
        exit 1
    }
}
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
read_lef $::env(OWN_LEF)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
write_db $::env(ODB)
