LIB ?= sc8t

# KIT FILES
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_KLAYOUT := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech
KIT_TAPFILL := sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_1 \
	sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8

# ORFS
# Idle OpenMP threads spin by default, which made global placement of the
# small sc8t block take 15 s on 8 cores instead of 3 s. The flow's steps are
# given as several goals of one call and must run in order, so the call takes
# -j1 even under make -j.
ORFS := $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	OPENROAD_EXE=$(shell command -v openroad) YOSYS_EXE=$(shell command -v yosys) \
	OMP_WAIT_POLICY=PASSIVE

.PHONY: block platform
block: block-$(LIB)

# SC8T PLATFORM
# Assembled in one folder from our files, our built cells and the kit's
PLATFORM_SC8T := build/platform/sc8t
SC8T_MAGS := $(SC8T_CELLS:%=$(SC8T)/mag/whisk_sc8t__%.mag)
PLATFORM_SC8T_FILES := \
	$(addprefix $(PLATFORM_SC8T)/,config.mk make_tracks.tcl pdn.tcl tapcell.tcl setRC.tcl) \
	$(addprefix $(PLATFORM_SC8T)/,synth.tcl abc.script) \
	$(addprefix $(PLATFORM_SC8T)/,template.tcl sky130A.lyt sky130A.map) \
	$(addprefix $(PLATFORM_SC8T)/lef/,sky130_fd_sc_hd__nom.tlef whisk_sc8t.lef sky130_fd_sc_hd__tapfill.lef) \
	$(PLATFORM_SC8T)/lib/whisk_sc8t__$(call label,tt).lib \
	$(PLATFORM_SC8T)/gds/sky130_fd_sc_hd__tapfill.gds \
	$(SC8T_CELLS:%=$(PLATFORM_SC8T)/gds/whisk_sc8t__%.gds)

platform: $(PLATFORM_SC8T_FILES)

$(PLATFORM_SC8T)/%: platform/sc8t/%
	@mkdir -p $(@D)
	cp $< $@

$(PLATFORM_SC8T)/template.tcl: templates/sc8t.tcl
	@mkdir -p $(@D)
	cp $< $@

$(PLATFORM_SC8T)/sky130A.%: $(KIT_KLAYOUT)/sky130A.%
	@mkdir -p $(@D)
	cp $< $@

$(PLATFORM_SC8T)/lef/sky130_fd_sc_hd__nom.tlef: $(KIT_HD)/techlef/sky130_fd_sc_hd__nom.tlef
	@mkdir -p $(@D)
	cp $< $@

$(PLATFORM_SC8T)/lef/whisk_sc8t.lef: $(SC8T_MAGS) platform/lefmacros.tcl platform/lef.tcl
	tclsh platform/lefmacros.tcl $@ $(SC8T_CELLS:%=$(SC8T)/lef/whisk_sc8t__%.lef)

$(PLATFORM_SC8T)/lef/sky130_fd_sc_hd__tapfill.lef: $(KIT_HD)/lef/sky130_fd_sc_hd.lef platform/lefmacros.tcl platform/lef.tcl
	tclsh platform/lefmacros.tcl $@ $< -cells "$(KIT_TAPFILL)"

$(PLATFORM_SC8T)/gds/whisk_sc8t__%.gds: $(SC8T)/mag/whisk_sc8t__%.mag
	@mkdir -p $(@D)
	cp $(SC8T)/gds/whisk_sc8t__$*.gds $@

$(PLATFORM_SC8T)/gds/sky130_fd_sc_hd__tapfill.gds: $(KIT_HD)/gds/sky130_fd_sc_hd.gds platform/kitcells.py
	@mkdir -p $(@D)
	klayout -zz -rd source=$< -rd output=$@ -rd cells="$(KIT_TAPFILL)" -r platform/kitcells.py

$(PLATFORM_SC8T)/lib/%.lib: $(SC8T)/lib/%.lib
	@mkdir -p $(@D)
	cp $< $@

# SC8T BLOCK
# Every run starts from an empty folder, so the seed alone fixes the result.
# The resizer stops with "no buffers found" on a library without a buffer
# cell, so placement passes over its resize step. CTS is passed over as the
# block has no clock net (its clock is virtual) and the library no clock
# buffer. Each is done by copying its input database forward and running the
# other steps through ORFS's do- targets.
SC8T_BLOCK := build/block/sc8t
SC8T_ROUTED := $(SC8T_BLOCK)/results/sc8t/addcmp8/base
SC8T_REPORTS := $(SC8T_BLOCK)/reports/sc8t/addcmp8/base
SC8T_BLOCK_SOURCES := block/rtl/addcmp8.v block/rowcells.tcl whisk/table.tcl cells/cells.tcl \
	$(addprefix block/sc8t/,config.mk constraint.sdc)
orfs_sc8t = $(ORFS) DESIGN_CONFIG=block/sc8t/config.mk $(1) >> $(SC8T_BLOCK)/flow.log 2>&1 \
	|| { tail -n 30 $(SC8T_BLOCK)/flow.log; exit 1; }

.PHONY: block-sc8t
block-sc8t: sc8t $(SC8T_ROUTED)/6_final.gds

$(SC8T_ROUTED)/6_final.gds: $(SC8T_BLOCK_SOURCES) $(PLATFORM_SC8T_FILES) block/masters.tcl block/block.mk
	rm -rf $(SC8T_BLOCK)
	@mkdir -p $(SC8T_BLOCK)
	@date +%s > $(SC8T_BLOCK)/start
	tclsh block/rowcells.tcl whisk_sc8t $(SC8T_BLOCK)/rowcells.v $(SC8T_CELLS)
	$(call orfs_sc8t,synth do-floorplan do-3_1_place_gp_skip_io do-3_2_place_iop do-3_3_place_gp)
	cp $(SC8T_ROUTED)/3_3_place_gp.odb $(SC8T_ROUTED)/3_4_place_resized.odb
	$(call orfs_sc8t,do-3_5_place_dp do-3_place do-3_place.sdc)
	cp $(SC8T_ROUTED)/3_place.odb $(SC8T_ROUTED)/4_cts.odb
	cp $(SC8T_ROUTED)/3_place.sdc $(SC8T_ROUTED)/4_cts.sdc
	$(call orfs_sc8t,do-route do-finish do-gds)
	@echo "block sc8t: routed in $$(( $$(date +%s) - $$(cat $(SC8T_BLOCK)/start) )) s on $(NPROC) cores"
	@slack=$$(grep -m1 '^worst slack max' $(SC8T_REPORTS)/6_finish.rpt) && echo "block sc8t: $$slack ns"
	ODB=$(SC8T_ROUTED)/6_final.odb LIBRARY=whisk_sc8t CELLS="$(SC8T_CELLS)" \
		openroad -no_init -no_splash -exit block/masters.tcl
