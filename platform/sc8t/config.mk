export PROCESS = 130

# TECHNOLOGY AND CELLS
export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/whisk_sc8t.lef
export ADDITIONAL_LEFS += $(PLATFORM_DIR)/lef/sky130_fd_sc_hd__tapfill.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/whisk_sc8t__tt_025C_1v80.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)

# The kit's tap and fill cells come as LEF and GDS only. Their LEF classes
# (CORE WELLTAP, CORE SPACER) make them physical-only cells to the flow, and
# with no Liberty cell neither synthesis nor repair can pick them, so no
# cell needs DONT_USE.
export DONT_USE_CELLS =
export TAP_CELL_NAME = sky130_fd_sc_hd__tapvpwrvgnd_1
export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 \
	sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8

# SYNTHESIS
# ABC refuses a Liberty of fewer than three cell classes ("Library with only
# 2 cell classes cannot be used"), so synthesis needs aoi21_1 beside inv_1
# and nand2_1. The platform's own script maps without the flow's ABC
# scripts, which stop on a library with no buffer.
export SYNTH_SCRIPT = $(PLATFORM_DIR)/synth.tcl
export ABC_DRIVER_CELL = whisk_sc8t__inv_1
export ABC_LOAD_IN_FF = 10

# conb_1 is not drawn yet, but synthesis needs a tie cell named. A constant
# in the netlist becomes an instance of this unknown cell, whose output has
# no driver, so synthesis's final check stops the block.
export TIEHI_CELL_AND_PORT = whisk_sc8t__conb_1 HI
export TIELO_CELL_AND_PORT = whisk_sc8t__conb_1 LO

# The library has no tie, buffer or diode cell yet, so the steps that
# insert them are off. The resizer stops with "no buffers found" even when
# nothing needs repair, which also rules out timing-driven placement and
# repair after global routing. The floorplan runs remove_buffers in place
# of repair_timing, and a block's make rule passes over the resize step.
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# FLOORPLAN
export PLACE_SITE = unithd
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# PLACEMENT AND ROUTING
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5

# STREAM OUT
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130A.lyt
# KLayout looks the map up from the DEF folder, so it is given in full
export GDS_LAYER_MAP = $(abspath $(PLATFORM_DIR)/sky130A.map)
