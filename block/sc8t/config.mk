export DESIGN_NAME = addcmp8
export PLATFORM = sc8t
export PLATFORM_DIR = build/platform/sc8t
export WORK_HOME = build/block/sc8t

# make block writes the chain of row cells into the run folder
export VERILOG_FILES = block/rtl/addcmp8.v $(WORK_HOME)/rowcells.v
export SDC_FILE = block/sc8t/constraint.sdc

export NUM_CORES ?= $(shell nproc)
export OR_SEED = 7
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
