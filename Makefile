# WHISK: cell retargeter and standard-cell libraries for SKY130

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3
NPROC := $(shell nproc)

# CELLS
# The domino cells and their clock driver form a supply domain of their own,
# with a signoff configuration of its own, so they stay out of the static
# characterisation and block
SC8T_CELLS := inv_1 nand2_1 aoi21_1
SC8T_DOMINO := dinv_1 dnand2_1 dclkdrv_1
SC8T := build/whisk_sc8t
sc8t_views = $(foreach cell,$(1),\
	$(SC8T)/mag/whisk_sc8t__$(cell).mag \
	$(SC8T)/cdl/whisk_sc8t__$(cell).cdl)
SC8T_VIEWS := $(call sc8t_views,$(SC8T_CELLS))
SC8T_DOMINO_VIEWS := $(call sc8t_views,$(SC8T_DOMINO))

PAINT_SOURCES := whisk/paint.tcl whisk/template.tcl whisk/kitrules.tcl whisk/build.tcl \
	cells/cells.tcl templates/sc8t.tcl

.PHONY: all sc8t char datasheet pictures views test unit signoff pending clean probe-licon11
all: sc8t sc7t-cdl char datasheet pictures block compare-drive compare domino

sc8t: $(SC8T_VIEWS) $(SC8T_DOMINO_VIEWS)

# Magic writes the .mag, GDS and LEF of a cell in one run
.SECONDEXPANSION:
$(SC8T)/mag/whisk_sc8t__%.mag: cells/$$*/$$*.tcl $(PAINT_SOURCES)
	@mkdir -p $(SC8T)/log
	CELL=$* TEMPLATE=templates/sc8t.tcl OUT=$(SC8T) $(MAGIC) whisk/build.tcl \
		> $(SC8T)/log/$*.log 2>&1 || { tail -n 20 $(SC8T)/log/$*.log; exit 1; }
	@test -s $(SC8T)/gds/whisk_sc8t__$*.gds && test -s $(SC8T)/lef/whisk_sc8t__$*.lef

$(SC8T)/cdl/whisk_sc8t__%.cdl: cells/$$*/$$*.cdl
	@mkdir -p $(@D)
	cp $< $@

# DENSE SCHEMATICS
# Every source CDL, domino cells without a layout too, at the widths of the
# width rule
SC7T := build/whisk_sc7t
SC7T_SCHEMATICS := $(foreach path,$(wildcard cells/*/*.cdl),\
	$(SC7T)/cdl/whisk_sc7t__$(basename $(notdir $(path))).cdl)
SCHEMATIC_SOURCES := whisk/schematic.tcl whisk/devices.tcl whisk/table.tcl whisk/template.tcl \
	whisk/kitrules.tcl templates/sc8t.tcl templates/sc7t.tcl

.PHONY: sc7t-cdl
sc7t-cdl: $(SC7T_SCHEMATICS)

$(SC7T)/cdl/whisk_sc7t__%.cdl: cells/$$*/$$*.cdl $(SCHEMATIC_SOURCES)
	tclsh whisk/schematic.tcl $< $@

# CHARACTERISATION
# Our tables are measured on the netlist that signoff extract writes, the
# one that signoff's models checks simulate again.
EXTRACTED := build/extracted
CHAR_CORNERS := $(shell tclsh char/char.tcl corners)
label = $(shell tclsh char/char.tcl label $(1))
CHAR_SOURCES := char/char.tcl whisk/table.tcl whisk/spice.tcl whisk/devices.tcl \
	cells/cells.tcl signoff/static.limits.toml
SC8T_LIBS := $(foreach corner,$(CHAR_CORNERS),$(SC8T)/lib/whisk_sc8t__$(call label,$(corner)).lib)
SC8T_VERILOG := $(SC8T_CELLS:%=$(SC8T)/verilog/static/whisk_sc8t__%.v)

char: $(SC8T_LIBS) $(SC8T_VERILOG)

# Make would delete the netlists after the run, but the leakage cross-check
# simulates them again
.SECONDARY: $(SC8T_CELLS:%=$(EXTRACTED)/whisk_sc8t__%.spice)

$(EXTRACTED)/whisk_sc8t__%.spice: $(SC8T)/mag/whisk_sc8t__%.mag $(SC8T)/cdl/whisk_sc8t__%.cdl
	@mkdir -p $(@D)
	signoff extract signoff/whisk_sc8t.toml whisk_sc8t__$* --to $(EXTRACTED) \
		--out build/extract/whisk_sc8t__$* > /dev/null

# One target for each cell and corner, so make -j spreads them over the cores
define char_corner
$(SC8T)/char/$(1)/%/tables.tcl: $(EXTRACTED)/whisk_sc8t__%.spice $(CHAR_SOURCES)
	tclsh char/char.tcl run whisk_sc8t $$* $(1)

$(SC8T)/lib/whisk_sc8t__$(call label,$(1)).lib: $(SC8T_CELLS:%=$(SC8T)/char/$(1)/%/tables.tcl) \
		$(SC8T_CELLS:%=$(SC8T)/mag/whisk_sc8t__%.mag) char/liberty.tcl
	tclsh char/liberty.tcl whisk_sc8t $(1) $(SC8T_CELLS)
endef
$(foreach corner,$(CHAR_CORNERS),$(eval $(call char_corner,$(corner))))

# Timing views of the static domain carry the delays of its typical corner
$(SC8T_VERILOG) &: $(SC8T)/lib/whisk_sc8t__$(call label,tt).lib char/verilog.tcl
	tclsh char/verilog.tcl whisk_sc8t static $< $(SC8T_CELLS)

# DATASHEETS AND PICTURES
# Datasheets are timing views, so they are written once a supply domain
SC8T_DATASHEETS := $(SC8T_CELLS:%=$(SC8T)/doc/static/whisk_sc8t__%.rst)
SC8T_PICTURES := $(SC8T_CELLS:%=$(SC8T)/pictures/whisk_sc8t__%.png) \
	$(SC8T_DOMINO:%=$(SC8T)/pictures/whisk_sc8t__%.png)
KIT_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

datasheet: $(SC8T_DATASHEETS)

$(SC8T_DATASHEETS) &: $(SC8T_LIBS) $(SC8T_CELLS:%=$(SC8T)/mag/whisk_sc8t__%.mag) \
		char/datasheet.tcl char/verilog.tcl char/liberty.tcl char/char.tcl \
		cells/cells.tcl templates/sc8t.tcl
	tclsh char/datasheet.tcl whisk_sc8t static $(SC8T_CELLS)

pictures: $(SC8T_PICTURES)

# The GDS is written with the .mag
$(SC8T)/pictures/whisk_sc8t__%.png: $(SC8T)/mag/whisk_sc8t__%.mag char/picture.py $(KIT_LYP)
	@mkdir -p $(@D)
	klayout -zz -rd gds=$(SC8T)/gds/whisk_sc8t__$*.gds -rd cell=whisk_sc8t__$* \
		-rd layers=$(KIT_LYP) -rd output=$@ -r char/picture.py

# Copies built views into libs/ and built reports into reports/ for a commit
views: sc8t sc7t-cdl char datasheet compare-drive compare domino
	for view in mag cdl lef lib verilog/static doc/static; do \
		mkdir -p libs/whisk_sc8t/$$view; \
		cp $(SC8T)/$$view/*.* libs/whisk_sc8t/$$view/; \
	done
	mkdir -p libs/whisk_sc7t/cdl
	cp $(SC7T_SCHEMATICS) libs/whisk_sc7t/cdl/
	cp $(REPORTS)/drive_hd.rst $(REPORTS)/compare_hd.rst $(REPORTS)/domino.rst reports/

include block/block.mk

# Finding D8: do diffusion contacts 0.050 um from the gate pass under the marker?
probe-licon11:
	tests/probe.sh tests/cases/licon11/contact_at_050.patch drc,abutment,lvs

# STUDIES
# Reports are written under build/ like every other view, and make views
# copies them into reports/
REPORTS := build/reports

# Our cells against their hd peers, extracted alike, one ngspice session a corner
DRIVE := build/studies/drive
DRIVE_CORNERS := $(shell tclsh studies/drive.tcl corners)
DRIVE_NETLISTS := $(SC8T_CELLS:%=$(DRIVE)/extracted/whisk_sc8t__%.spice)

.PHONY: compare-drive
compare-drive: $(DRIVE_CORNERS:%=$(DRIVE)/%/figures.txt)
	tclsh studies/drive.tcl report $(SC8T_CELLS)

# The peers' netlists are written by the same run
$(DRIVE_NETLISTS) &: $(SC8T_VIEWS) cells/cells.tcl signoff/whisk_sc8t.toml
	tclsh studies/drive.tcl extract $(SC8T_CELLS)

$(DRIVE)/%/figures.txt: $(DRIVE_NETLISTS) studies/drive.tcl whisk/devices.tcl signoff/static.limits.toml
	tclsh studies/drive.tcl run $* $(SC8T_CELLS)

# Our Liberty beside each hd peer, run by our characteriser on the grid of
# its cell, and beside the kit's Liberty. A pair is CELL:PEER.
KIT := sky130_fd_sc_hd
COMPARE_PAIRS := $(shell tclsh studies/compare.tcl peers $(SC8T_CELLS))
pair_cell = $(word 1,$(subst :, ,$(1)))
pair_peer = $(word 2,$(subst :, ,$(1)))
COMPARE_PEERS := $(foreach pair,$(COMPARE_PAIRS),$(call pair_peer,$(pair)))
COMPARE_TABLES := $(foreach corner,$(CHAR_CORNERS),\
	$(COMPARE_PEERS:%=build/$(KIT)/char/$(corner)/%/tables.tcl))

.PHONY: compare
compare: $(COMPARE_TABLES) $(SC8T_LIBS)
	@mkdir -p $(REPORTS)
	tclsh studies/compare.tcl report $(SC8T_CELLS)

.SECONDARY: $(COMPARE_PEERS:%=$(EXTRACTED)/$(KIT)__%.spice)

$(EXTRACTED)/$(KIT)__%.spice: signoff/whisk_sc8t.toml
	@mkdir -p $(@D)
	signoff extract signoff/whisk_sc8t.toml $(KIT)__$* --to $(EXTRACTED) \
		--out build/extract/$(KIT)__$* > /dev/null

# One target for each peer and corner, as for our cells
define peer_corner
build/$(KIT)/char/$(1)/$(3)/tables.tcl: $(EXTRACTED)/$(KIT)__$(3).spice \
		$(SC8T)/char/$(1)/$(2)/tables.tcl $(CHAR_SOURCES)
	tclsh char/char.tcl run $(KIT) $(3) $(1)
endef
$(foreach corner,$(CHAR_CORNERS),$(foreach pair,$(COMPARE_PAIRS),\
	$(eval $(call peer_corner,$(corner),$(call pair_cell,$(pair)),$(call pair_peer,$(pair))))))

# Domino operating point: the schematics on the study benches, one target
# for each point, variant and bench. make domino runs the chosen supplies,
# where it fails on any criterion unmet, and reports the lowest supply; make
# domino-sweep runs every supply of the sweep, which CI leaves out.
DOMINO := build/studies/domino
DOMINO_SOURCES := studies/domino.tcl studies/drive.tcl whisk/table.tcl whisk/spice.tcl whisk/devices.tcl \
	cells/cells.tcl $(shell tclsh studies/domino.tcl inputs)
DOMINO_RUNS := $(shell tclsh studies/domino.tcl runs)
DOMINO_SWEEP := $(shell tclsh studies/domino.tcl runs sweep)

.PHONY: domino domino-sweep
domino: $(DOMINO_RUNS:%=$(DOMINO)/%/figures.txt)
	@mkdir -p $(REPORTS)
	tclsh studies/domino.tcl report

domino-sweep: $(DOMINO_SWEEP:%=$(DOMINO)/%/figures.txt)
	@mkdir -p $(REPORTS)
	tclsh studies/domino.tcl sweep-report

$(DOMINO)/%/figures.txt: $(DOMINO_SOURCES)
	tclsh studies/domino.tcl run $*

# TESTS
STAGE := tests/stage.sh
PYTESTS := $(wildcard tests/test_*.py)

# Tests that need no build; those that read the characterised cells, the
# routed block or the studies run after them
unit:
	tclsh tests/all.tcl -notfile 'block.test charhand.test drivehand.test comparehand.test dominohand.test dominocheck.test'
ifneq ($(PYTESTS),)
	$(PYTHON) -m pytest -q $(PYTESTS)
endif

signoff: sc8t char datasheet block
	signoff run signoff/whisk_sc8t.toml
	signoff run signoff/whisk_sc8t_domino.toml

pending:
	@echo "signoff/pending, $$(grep -cv '^\s*\(#\|$$\)' signoff/pending) open rows:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# The checkout's state is taken before the first stage, and the last stage
# runs make on the finished build and fails on any change to it since.
CHECKOUT_STATE := build/checkout/state

test:
	@tests/checkout.sh record $(CHECKOUT_STATE)
	$(STAGE) unit $(MAKE) -s unit
	$(STAGE) cells $(MAKE) -s sc8t
	$(STAGE) char $(MAKE) -s -j$(NPROC) char datasheet
	$(STAGE) chartest tclsh tests/all.tcl -file charhand.test
	$(STAGE) block $(MAKE) -s block
	$(STAGE) blocktest tclsh tests/all.tcl -file block.test
	$(STAGE) signoff signoff run signoff/whisk_sc8t.toml
	$(STAGE) signoff-domino signoff run signoff/whisk_sc8t_domino.toml
	$(STAGE) studies $(MAKE) -s -j$(NPROC) compare-drive compare domino
	$(STAGE) studiestest tclsh tests/all.tcl -file 'drivehand.test comparehand.test dominohand.test dominocheck.test'
	$(STAGE) checkout tests/checkout.sh check $(CHECKOUT_STATE) $(MAKE) -s
	@$(MAKE) -s pending

clean:
	rm -rf build
