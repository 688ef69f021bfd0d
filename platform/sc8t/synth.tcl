# The flow's preamble reads its settings, the Liberty and the ABC constraints
source $::env(SCRIPTS_DIR)/synth_preamble.tcl
read_checkpoint $::env(RESULTS_DIR)/1_1_yosys_canonicalize.rtlil
hierarchy -check -top $::env(DESIGN_NAME)

# GENERIC LOGIC
synth -flatten -top $::env(DESIGN_NAME)
opt -purge

# MAPPING
# ABC's gate sizing and its &nf mapper stop with a segmentation fault on a
# library that has no buffer, and both of the flow's ABC scripts use them, so
# the platform gives its own script of plain mapping.
set index [lsearch -exact $abc_args -script]
if {$index < 0} {
    error "the flow's ABC arguments name no script"
}
lset abc_args [incr index] $::env(PLATFORM_DIR)/abc.script
log_cmd abc {*}$abc_args
splitnets
opt_clean -purge

# An undefined or constant bit becomes an instance of the tie cell, which the
# check below refuses for as long as the library has none
setundef -zero
hilomap -singleton \
    -hicell {*}$::env(TIEHI_CELL_AND_PORT) \
    -locell {*}$::env(TIELO_CELL_AND_PORT)

# REPORTS AND NETLIST
tee -o $::env(REPORTS_DIR)/synth_check.txt check
tee -o $::env(REPORTS_DIR)/synth_stat.txt stat {*}$lib_args
check -assert -mapped
write_verilog -nohex -nodec $::env(RESULTS_DIR)/1_2_yosys.v
