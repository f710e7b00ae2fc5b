# Monopitch library build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# one pytest worker per core that this process may use
JOBS := $(shell nproc)
CELLS := tap fa_1 dbfa_1 dlxtp_1 dlxtn_1 icg_1 inv_1 tie fill_1 fill_2
CONFIG := signoff/monopitch.toml
ARRANGEMENT ?= hybrid
KIT_CONFIG := signoff/kit.toml
KIT_CELLS := sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__dlclkp_1

.PHONY: all venv views extract test unit signoff update-views clean

all: extract block

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# draw every cell and write its abstract
views: venv
	$(PY) -m monopitch.layout.build --gds build/gds --lef build/lef $(CELLS)

# extract every cell, and the kit's cells that the spec benches compare, with signoff's own extraction
extract: views
	signoff extract $(CONFIG) $(CELLS)
	signoff extract $(KIT_CONFIG) $(KIT_CELLS)
	mkdir -p build/stamps && touch build/stamps/extract

# generate, route and stream both arrangements of the slice stack
ARRANGEMENTS := hybrid sixteen
BLOCK_LEF := build/lef/monopitch_sites.lef $(CELLS:%=build/lef/%.lef)
BLOCK_GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: block block-one block-picture
block: views
	for arrangement in $(ARRANGEMENTS); do $(MAKE) --no-print-directory block-one ARRANGEMENT=$$arrangement || exit 1; done
	mkdir -p build/stamps && touch build/stamps/block

block-one:
	$(PY) -m monopitch.block --arrangement $(ARRANGEMENT)
	BLOCK=build/block/$(ARRANGEMENT) THREADS=$(JOBS) openroad -no_init -exit \
	  -log build/block/$(ARRANGEMENT)/route.log flow/route.tcl > /dev/null || \
	  { grep -E "ERROR|Error" build/block/$(ARRANGEMENT)/route.log | head -n 20; exit 1; }
	grep -E "^(detailed_route left|route.tcl took)" build/block/$(ARRANGEMENT)/route.log
	$(PY) -m monopitch.block.stream build/block/$(ARRANGEMENT)/routed.def --lef $(BLOCK_LEF) --gds $(BLOCK_GDS) \
	  --out build/block/$(ARRANGEMENT)/monopitch_adder32.gds

# write the table of both routed blocks for doc/block.rst, naming the run
RUN ?= make block at $(shell git rev-parse --short HEAD)
.PHONY: block-report
block-report: venv
	$(PY) -m monopitch.block.summary --run "$(RUN)" --out doc/block_figures.rst

# draw the routed hybrid block for doc/block.rst
block-picture: venv
	$(PY) -m monopitch.block.picture build/block/hybrid/monopitch_adder32.gds --out doc/block_hybrid.png

# measure the kit's figures of the spec benches at every corner and write their fixture
.PHONY: kit-figures
kit-figures: extract
	$(PY) -m monopitch.study.kit

unit: venv
	$(PY) -m pytest -v -n $(JOBS) --dist worksteal tests

signoff: extract
	signoff run $(CONFIG)

# Build what the tests need only when it is missing, so that `make test` after `make` builds nothing twice.
build/stamps/extract:
	$(MAKE) --no-print-directory extract
build/stamps/block:
	$(MAKE) --no-print-directory block

test: build/stamps/extract build/stamps/block
	$(MAKE) icarus
	for arrangement in $(ARRANGEMENTS); do $(MAKE) --no-print-directory icarus-block ARRANGEMENT=$$arrangement || exit 1; done
	$(PY) -m pytest -v -n $(JOBS) --dist worksteal --durations=10 tests
	signoff run $(CONFIG)
	signoff run $(CONFIG) -D arrangement=sixteen --only routed

# write doc/spec.rst from the spec check of the last full signoff run
.PHONY: spec-report
spec-report: venv
	$(PY) -m monopitch.study.report build/signoff/monopitch-hybrid/spec

.PHONY: icarus

# check the adder logic views on the DBFA truth table with Icarus
icarus:
	$(PYTHON) tb/run_bench.py

# check the generated block netlist against the RTL with Icarus
.PHONY: icarus-block
icarus-block: venv
	$(PY) -m monopitch.block --arrangement $(ARRANGEMENT) --lef lef --out build/block/$(ARRANGEMENT)/netlist
	$(PYTHON) tb/run_block_bench.py --netlist build/block/$(ARRANGEMENT)/netlist/monopitch_adder32.v

# copy the rebuilt abstracts over the committed ones
update-views: views
	cp build/lef/*.lef lef/

clean:
	rm -rf build
