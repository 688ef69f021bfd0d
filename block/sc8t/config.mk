export DESIGN_NAME = adder4
export PLATFORM = sc8t
export PLATFORM_DIR = build/platform/sc8t
export WORK_HOME = build/block/sc8t

# The netlist is structural, so synthesis only copies it
export SYNTH_NETLIST_FILES = block/sc8t/adder4.v
export SDC_FILE = block/sc8t/constraint.sdc

export NUM_CORES ?= $(shell nproc)
export OR_SEED = 7
export CORE_UTILIZATION = 20
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45
