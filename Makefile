# alder_sc - SKY130 dual-supply standard-cell library.
# The flow: layout -> drc -> lvs -> pex -> char -> lib -> views -> block.
# `make` builds the library (default corner set); `make test` runs the tests.
# Both create the project venv (.venv, pinned requirements.txt) on their own.

SHELL  := /bin/bash
PY     := .venv/bin/python
VENV   := .venv/.installed
JOBS   ?= $(shell nproc)
export PYTHONHASHSEED := 0
export TMPDIR ?= /tmp

# block (issue 6): see the block targets at the end
.PHONY: block block-lib block-ci
.PHONY: all setup gds drc kitxor lvs lef views reports abut-all datasheet-check specify-check pex funcsim lib lib-ci lib-seq libcheck corners smoke test bench bench-converters clean lclayout

all: gds drc kitxor lvs lef lib views datasheet-check specify-check reports

setup: $(VENV)

# requirements.txt pins every transitive package: --no-deps installs exactly that list, pip check
# fails the build if a pin is missing or conflicts.
$(VENV): requirements.txt
	python3.11 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check --no-input --no-deps -r requirements.txt
	.venv/bin/pip check
	touch $@

# layout: run every cell's generator (Magic Tcl or lclayout), post-process to the template
gds: $(VENV)
	$(PY) -m alder.gds

# sign-off DRC: Magic drc(full) in tap context, KLayout sky130A_mr, abutment array
drc: gds
	$(PY) -m alder.drc -j $(JOBS)

# no cell equal to a kit cell (issue 36): KLayout XOR of diff, poly and met1 of every cell against
# every hd (PDK) and hs (ORFS sky130hs) cell of its width or of its devices' box size, read in place;
# writes reports/kit_xor.md
kitxor: gds
	$(PY) -m alder.kitxor --quiet --report reports/kit_xor.md

# LVS: Magic extraction vs the cell CDL with netgen, by name and by position, and the CDLs' port order
lvs: gds
	$(PY) -m alder.lvs -j $(JOBS)

# every ordered pair of cells abutted between taps, both tools
abut-all: gds
	$(PY) -m alder.drc --abut-all -j $(JOBS)

lef: lvs
	$(PY) -m alder.lef

# CDL, Verilog and datasheets; a datasheet's sign-off lines come from build/drc and build/lvs
views: drc lvs
	$(PY) -m alder.views

# datasheets (issue 45): every figure against the committed Liberty, LEF, CDL and unmet list it
# quotes, read by the check's own reader (not the writer's)
datasheet-check: views
	$(PY) -m alder.datasheet_check

# Verilog timing (issue 46): every specify entry of verilog/alder_sc.v (both variants) against the
# committed Liberty timing groups one for one, and against the SDF OpenSTA writes from each lib file
specify-check: views
	$(PY) -m alder.specify_check

reports: $(VENV)
	$(PY) -m alder.reports

# parasitic extraction (R and C) of every laid-out cell, for characterization
pex: gds
	$(PY) -m alder.pex -j $(JOBS)

# the extracted cells against their Verilog models (issue 33): every cell with logic in ngspice on
# build/pex at tt 27C and ss 125C (each VDDL value) against Icarus on verilog/alder_sc.v, full
# swing on every output; tap and fill a DC test. make test runs it too (tests/test_funcsim.py).
funcsim: pex
	$(PY) -m alder.funcsim -j $(JOBS) --no-cache

CHAR_CELLS = $(shell $(PY) -c "from alder import cells; print(' '.join(c.name for c in cells.layout_cells() if not c.physical_only and c.kind != 'seq'))" 2>/dev/null)
SEQ_CELLS = $(shell $(PY) -c "from alder import cells; print(' '.join(c.name for c in cells.layout_cells() if c.kind == 'seq'))" 2>/dev/null)

# Liberty for the CI corner set: every characterizable cell, flip-flops included (the complete
# library). Cost and the decision to keep the flops here: README "Characterization cost".
lib: pex
	$(PY) -m alder.char --cells $(CHAR_CELLS) $(SEQ_CELLS) --corners ci --netlist-dir $(CURDIR)/build/pex --out lib -j $(JOBS)
	$(PY) -m alder.extraction_report -j $(JOBS)

# the independent check of the committed Liberty files (issue 35): every cell re-simulated at the
# typical and the slow corner with decks of alder/libcheck (nothing of alder.char), every entry
# type compared; writes reports/lib_check.md.  Exit 1 lists each disagreement (the listed misses
# of reports/unmet.md among them: tests/test_libcheck.py holds that list).
libcheck: pex
	$(PY) -m alder.libcheck lib/alder_sc__tt_027C_1v80_lv1v20.lib lib/alder_sc__ss_125C_1v62_lv0v81.lib --quiet -j $(JOBS) --report reports/lib_check.md

# kept for old scripts: the flip-flops are part of make lib now
lib-seq: lib

# The same set into build/lib-ci, cache off: what `make test` rebuilds, flip-flops included,
# and compares entry by entry with the committed lib/ (tests/test_library_liberty.py)
lib-ci: pex
	$(PY) -m alder.char --cells $(CHAR_CELLS) $(SEQ_CELLS) --corners ci --netlist-dir $(CURDIR)/build/pex --out build/lib-ci -j $(JOBS) --no-cache

# All sixteen corners, flip-flops included, into build/lib-corners (not committed: make test can
# hold only the four CI corners it regenerates, issue 32; 100 min at -j 7 here, run it in the
# background). Its CI-corner files must equal the committed lib/ byte for byte.
corners: pex
	$(PY) -m alder.char --cells $(CHAR_CELLS) $(SEQ_CELLS) --corners full --netlist-dir $(CURDIR)/build/pex --out build/lib-corners -j $(JOBS)
	for f in lib/*.lib; do cmp "$$f" "build/lib-corners/$$(basename "$$f")" || { echo "Makefile: build/lib-corners/$$(basename "$$f") differs from the committed $$f"; exit 1; }; done
	@echo "build/lib-corners: 16 corner files; the $$(ls lib/*.lib | wc -l) committed ones equal lib/ byte for byte"

smoke: lef
	$(PY) -m alder.smoke

# the tests also sign the block off (tests/test_block.py): its VDDL register's Liberty (block-lib)
test: $(VENV) lib-ci block-lib
	$(PY) -m pytest -q --durations=40 tests

# flow and kit comparisons, then the characterization cost: the whole library at one corner,
# cache off, -j nproc (bench/char_time.py; target under 600 s on 8 cores)
bench: pex
	$(PY) bench/flow_bench.py --no-char
	$(PY) bench/kit_compare.py
	$(PY) bench/char_time.py -j $(JOBS)

# converter bench (issue 12): our level converters (extracted and schematic) beside the kit
# lsbuf (schematic and our extraction of its GDS); prints the table, writes reports/converters.md
# and build/convbench/results.json. Reads build/pex as it is (run `make pex` first after a layout change).
bench-converters: $(VENV)
	$(PY) bench/converters.py -j $(JOBS)

clean:
	rm -rf build

# lclayout attempts (first-choice generator; own venv with klayout<0.30)
.venv-lclayout/.installed: tech/lclayout/requirements.txt
	python3.11 -m venv .venv-lclayout
	.venv-lclayout/bin/pip install -q --disable-pip-version-check -r tech/lclayout/requirements.txt
	touch $@

LCLAYOUT_CELLS := $(notdir $(patsubst %/lclayout/,%,$(dir $(wildcard cells/*/lclayout/*))))
lclayout: .venv-lclayout/.installed
	for c in $(sort $(LCLAYOUT_CELLS)); do .venv-lclayout/bin/python -m alder.lclayout_gen $$c || true; done
	$(PY) -m alder.reports --collect-lclayout

# ---- block (issue 6): 16-bit scan chain fed from a VDDL register, OpenROAD P&R + sign-off ----
# block-lib: the VDDL register's cells at the VDDL-domain corners (VPWR = VDDL), into
# build/block/lib_lv; every other cell comes from lib/ (make lib).
# the VDDL register's cells (alder.block.netlist.lv_masters), read from the block's netlist
BLOCK_LV_CELLS = $(shell $(PY) -c "from alder.block.netlist import lv_masters; print(' '.join(lv_masters()))" 2>/dev/null)
block-lib: pex
	@test -n "$(BLOCK_LV_CELLS)" || { echo "Makefile: alder.block.netlist.lv_masters() gave no cell (see: $(PY) -c 'from alder.block.netlist import lv_masters; print(lv_masters())')"; exit 1; }
	$(PY) -m alder.char --cells $(BLOCK_LV_CELLS) --grid 3 --corners vddl_domain --netlist-dir $(CURDIR)/build/pex --out build/block/lib_lv -j $(JOBS)

# each step exits 1 on a fault (router violations, DRC errors, an LVS mismatch, negative slack, a
# limit violation, an SDC or RC corner off flow/block/spec.toml, a simulation mismatch): make stops
block: lef lib block-lib
	$(PY) -m alder.block.flow
	$(PY) -m alder.block.signoff
	$(PY) -m alder.block.report

# what CI runs of the block (also part of `make test`): the block routed and signed off in its own
# folders, the spec comparison, and the damaged copy of ../shared/cases/c-06-block-signoff
block-ci: $(VENV) block-lib
	$(PY) -m pytest -q tests/test_block.py tests/test_block_spec.py tests/test_block_cases.py
