# The block: Verilog -> synthesis (yosys) -> floorplan, placement, CTS, routing (OpenROAD) ->
# merged GDS (KLayout) -> Magic + KLayout DRC, netgen LVS, OpenRCX parasitics and OpenSTA at every
# corner of the library -> report. Only ebpcell cells, on our own site; the kit's technology LEF for
# the routing layers. The timing spec is block/spec.toml: the SDC of each corner and the RC corners
# to extract are generated from it into $(OUT)/sdc/ and $(OUT)/rcx.tcl.
#
#   make -C block            everything: build/block/block.gds, build/block/block.v, reports/block.md
#   make -C block OUT=DIR LIBDIR=DIR REPORT=FILE   (other folders: tests, experiments)
#
# Library views are read from $(LIBDIR) (lef, gds, lib); when they are missing they are built
# with `ebpcell build --out $(LIBDIR)` (when they exist they are used as they are: rebuild the
# library first, e.g. top-level `make`, after changing cells). Each step logs to
# $(OUT)/logs/<step>.log and records its run time in $(OUT)/times/<step>.s.
SHELL := /bin/bash
.DELETE_ON_ERROR:
.SUFFIXES:

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PY ?= $(ROOT)/.venv/bin/python
LIBDIR ?= $(ROOT)/build
OUT ?= $(ROOT)/build/block
REPORT ?= $(ROOT)/reports/block.md
BLOCK := $(ROOT)/block
SCRIPTS := $(BLOCK)/scripts

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must hold sky130A)
endif
TLEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
LEF := $(LIBDIR)/lef/ebpcell.lef
CELL_GDS := $(LIBDIR)/gds/ebpcell.gds
RTL := $(BLOCK)/rtl/block.v
SPEC ?= $(BLOCK)/spec.toml
# From the timing spec: the corner OpenROAD works at, then every corner (those the library is built
# at, ebpcell.build.CORNERS). A bad spec stops here with its one-line error.
SPEC_CORNERS := $(shell cd $(ROOT) && $(PY) -m ebpcell.block.spec $(SPEC))
ifeq ($(strip $(SPEC_CORNERS)),)
$(error cannot read the corners of the timing spec $(SPEC))
endif
PNR_CORNER := $(firstword $(SPEC_CORNERS))
CORNERS := $(wordlist 2,$(words $(SPEC_CORNERS)),$(SPEC_CORNERS))
LIBS := $(foreach c,$(CORNERS),$(LIBDIR)/lib/ebpcell__$(c).lib)
LIB_PNR := $(LIBDIR)/lib/ebpcell__$(PNR_CORNER).lib
SDCS := $(foreach c,$(CORNERS),$(OUT)/sdc/$(c).sdc)
SDC := $(OUT)/sdc/$(PNR_CORNER).sdc

export EBP_OUT := $(OUT)
export EBP_TLEF := $(TLEF)
export EBP_LEF := $(LEF)
export EBP_LIB := $(LIB_PNR)
export EBP_LIB_TT := $(LIB_PNR)
export EBP_SDC := $(SDC)
export EBP_RTL := $(RTL)
export PYTHONHASHSEED := 0

RUN := $(PY) -m ebpcell.block.run $(OUT)
BLK := $(PY) -m ebpcell.block
OR := openroad -exit -no_init
PYSRC := $(wildcard $(ROOT)/src/ebpcell/block/*.py)
COMMON := $(SCRIPTS)/common.tcl $(SCRIPTS)/design.tcl $(OUT)/config.tcl $(LEF) $(LIB_PNR) $(SDC)

.PHONY: all signoff clean FORCE
all: $(OUT)/block.gds $(OUT)/block.v $(REPORT) signoff

$(LEF) $(CELL_GDS) $(LIBS) &:
	cd $(ROOT) && $(PY) -m ebpcell.cli build --out $(LIBDIR)

# Settings from the rule table and the registry; rewritten only when they change.
$(OUT)/config.tcl $(OUT)/block_config.vh $(OUT)/every_cell.v $(OUT)/inverter_map.v &: FORCE
	@$(BLK) config --out $(OUT)

# The timing spec: every corner's SDC and the RC corners to extract; rewritten only when they change.
$(SDCS) $(OUT)/rcx.tcl &: $(SPEC) FORCE
	@$(BLK) spec --out $(OUT) --spec $(SPEC)

$(OUT)/synth.v: $(RTL) $(SCRIPTS)/synth.tcl $(OUT)/config.tcl $(OUT)/block_config.vh $(OUT)/every_cell.v $(OUT)/inverter_map.v $(LIB_PNR)
	@$(RUN) synth -- yosys -c $(SCRIPTS)/synth.tcl

$(OUT)/1_floorplan.odb: $(OUT)/synth.v $(SCRIPTS)/floorplan.tcl $(SCRIPTS)/pdn.tcl $(COMMON) $(TLEF)
	@$(RUN) floorplan -- $(OR) $(SCRIPTS)/floorplan.tcl

$(OUT)/2_place.odb: $(OUT)/1_floorplan.odb $(SCRIPTS)/place.tcl $(COMMON)
	@$(RUN) place -- $(OR) $(SCRIPTS)/place.tcl

$(OUT)/3_cts.odb: $(OUT)/2_place.odb $(SCRIPTS)/cts.tcl $(COMMON)
	@$(RUN) cts -- $(OR) $(SCRIPTS)/cts.tcl

$(OUT)/4_route.odb: $(OUT)/3_cts.odb $(SCRIPTS)/route.tcl $(COMMON)
	@$(RUN) route -- $(OR) $(SCRIPTS)/route.tcl

$(OUT)/block.def $(OUT)/block.v: $(OUT)/4_route.odb ;

# Parasitics of the detailed routes, one SPEF per RC corner of the spec (the list is written last).
$(OUT)/spef/extracted.txt: $(OUT)/4_route.odb $(OUT)/rcx.tcl $(SCRIPTS)/rcx.tcl $(SCRIPTS)/common.tcl $(OUT)/config.tcl $(LEF) $(TLEF)
	@$(RUN) rcx -- $(OR) $(SCRIPTS)/rcx.tcl

$(OUT)/block.gds: $(OUT)/block.def $(CELL_GDS) $(LEF) $(PYSRC)
	@$(RUN) merge -- $(BLK) merge --out $(OUT) --def $(OUT)/block.def --lef $(TLEF) $(LEF) --gds $(CELL_GDS) --output $@

# Each check writes <check>.json, pass or fail (--no-fail), so the report shows every result;
# the gate then fails the build when any check failed.
$(OUT)/census.json: $(OUT)/block.v $(OUT)/block.def $(PYSRC)
	@$(RUN) census -- $(BLK) census --no-fail --out $(OUT) --verilog $(OUT)/block.v --def $(OUT)/block.def

$(OUT)/drc.json: $(OUT)/block.gds $(PYSRC)
	@$(RUN) drc -- $(BLK) drc --no-fail --out $(OUT) --gds $(OUT)/block.gds

$(OUT)/lvs.json: $(OUT)/block.gds $(OUT)/block.v $(wildcard $(ROOT)/schematics/*.spice) $(PYSRC)
	@$(RUN) lvs -- $(BLK) lvs --no-fail --out $(OUT) --gds $(OUT)/block.gds --verilog $(OUT)/block.v --schematics $(ROOT)/schematics

$(OUT)/sta.json: $(OUT)/block.v $(OUT)/spef/extracted.txt $(LIBS) $(SDCS) $(SPEC) $(SCRIPTS)/sta.tcl $(PYSRC)
	@$(RUN) sta -- $(BLK) sta --no-fail --out $(OUT) --verilog $(OUT)/block.v --libdir $(LIBDIR) --spec $(SPEC) --script $(SCRIPTS)/sta.tcl

CHECKS := $(OUT)/census.json $(OUT)/drc.json $(OUT)/lvs.json $(OUT)/sta.json

$(REPORT): $(CHECKS) $(PYSRC)
	$(BLK) report --out $(OUT) --report $@

signoff: $(REPORT)
	@$(BLK) gate --out $(OUT)

clean:
	rm -rf $(OUT)
