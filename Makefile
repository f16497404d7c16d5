# ebpcell: build the library and its views into build/, and sign it off.
#   make          set up .venv, then build every cell and view into build/
#   make check    the full sign-off from a clean build/ (the README's test command; CI runs it)
SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
NPROC := $(shell nproc)
export PYTHONHASHSEED := 0
export TMPDIR ?= /tmp
# the library build the reports read (`make release2 BUILD=other/build`); they write decks under $(BUILD)/work
BUILD ?= build

.PHONY: all setup library check test fast views reports block seu variation mc release1 release2 release3 kit-netlists release targets clean

all: library

$(VENV)/.installed: pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "missing tool: $(PYTHON) (Python 3.11) is not on PATH"; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# Every cell and view, from source.
library: setup
	$(PY) -m ebpcell.cli build --out build

# The sign-off: a clean build/, then every check over every cell (pytest, in parallel, one test
# file per worker so that each batched tool run happens once; each worker scratches in a folder of
# its own). Writes reports/signoff.md, and the unmet-target list with this run's measurements last.
check: setup
	rm -rf build
	@start=$$(date +%s); $(PY) -m ebpcell.cli build --out build; echo "| build (all cells, all views) | $$(( $$(date +%s) - start )) s |"
	EBPCELL_BUILD=build EBPCELL_SIGNOFF_REPORT=reports/signoff.md EBPCELL_TARGETS_MEASURED=build/targets_measured.json \
	  $(PY) -m pytest -n $(NPROC) --dist loadfile -q -rfE --durations=20 tests; \
	  rc=$$?; $(PY) -m ebpcell.targets --measured build/targets_measured.json --require-measured || rc=$$((rc ? rc : 1)); exit $$rc

# The unmet-target list (unmet_targets.toml) with the last `make check`'s measurements.
targets: setup
	@$(PY) -m ebpcell.targets --measured build/targets_measured.json

# A versioned tarball of the views in dist/ (reads build/: run `make` first); refused while the
# unmet-target list holds a row.
release: setup
	$(PY) -m ebpcell.cli release --out dist --build build

test: check

# Only the tests that need no build (seconds to a minute).
fast: setup
	$(PY) -m pytest -n $(NPROC) --dist loadfile -q tests/test_tech.py tests/test_bad_input.py tests/test_pcell_library.py

# Copy the rebuilt LEF and Liberty to views/ (review the diff, then commit them).
views: library
	mkdir -p views
	cp build/lef/ebpcell.lef views/
	cp build/lib/ebpcell__*.lib views/

# The block: Yosys + OpenROAD on our cells only, merged GDS signed off (DRC, LVS), reports/block.md
# (reads build/; block/Makefile builds the library only when its views are missing).
block: setup
	$(MAKE) -C block OUT=$(CURDIR)/build/block LIBDIR=$(CURDIR)/build REPORT=$(CURDIR)/reports/block.md

# SEU: Qcrit per storage node by bisection, node pairs, the pass mark (reports/seu.md); the W/L and
# Vth variation study (reports/variation.md); the kit's mismatch Monte Carlo (reports/mc.md). Our
# cells from the Magic extractions with C of $(BUILD) (run `make` first; else each is drawn and
# extracted), the kit's dlxtp_1 from its extraction in $(BUILD)/kit (ebpcell.kit).
seu: setup
	EBPCELL_BUILD=$(BUILD) $(PY) -m ebpcell.char.seu_report seu --extracted --out reports/seu.md --workdir $(BUILD)/char

variation: setup
	EBPCELL_BUILD=$(BUILD) $(PY) -m ebpcell.char.seu_report variation --extracted --out reports/variation.md --workdir $(BUILD)/char

mc: setup
	EBPCELL_BUILD=$(BUILD) $(PY) -m ebpcell.char.mc --out reports/mc.md --workdir $(BUILD)/char/mc

# Release 1's cells beside the kit's (draws, extracts and characterises its seven cells itself in
# $(BUILD)/release1; the kit's cells from their extraction in $(BUILD)/kit, characterised the same way).
release1: setup
	EBPCELL_BUILD=$(BUILD) $(PY) -m ebpcell.char.report_release1 --out reports/release1.md --build $(BUILD)/release1

# Release 2's latches beside the kit's dlxtp_1 on the same benches (reads $(BUILD): run `make` first).
release2: setup
	$(PY) -m ebpcell.char.report_release2 --out reports/release2.md --build $(BUILD)

# Release 3's flops beside the kit's dfxtp_1 on the same benches, and their one-page datasheets
# (reports/datasheets/<cell>.svg); reads build/ (run `make` first).
RELEASE3 := edff_1 edff_2 tdlat_1 canarydff_1 dicedff_1
release3: setup
	$(PY) -m ebpcell.char.report_release3 --out reports/release3.md --build $(BUILD)
	$(PY) -m ebpcell.views.datasheet $(RELEASE3) --build $(BUILD) --out reports/datasheets

# The kit's device-only libs.ref netlist beside its extraction (build/kit/), on the reports' bench:
# reports/kit_netlists.md, whose table "By kind" the README quotes (reads $(BUILD): run `make` first).
kit-netlists: setup
	EBPCELL_BUILD=$(BUILD) $(PY) -m ebpcell.char.report_kit_netlists --out reports/kit_netlists.md --build $(BUILD)

reports/primitives.md: setup
	$(PY) -m ebpcell.signoff.sweep --workdir build/sweep --report $@

reports: reports/primitives.md

clean:
	rm -rf build
