# Monopitch library build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# one pytest worker per core that this process may use
JOBS := $(shell nproc)
CELLS := tap fa_1 dbfa_1 dlxtp_1 dlxtn_1 icg_1 inv_1 tie fill_1 fill_2
CONFIG := signoff/monopitch.toml
KIT_CONFIG := signoff/kit.toml
KIT_CELLS := sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__dlclkp_1

.PHONY: all venv views extract test unit signoff update-views clean

all: extract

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

# measure the kit's figures of the spec benches at every corner and write their fixture
.PHONY: kit-figures
kit-figures: extract
	$(PY) -m monopitch.study.kit

unit: venv
	$(PY) -m pytest -v -n $(JOBS) --dist worksteal tests

signoff: extract
	signoff run $(CONFIG)

test: extract
	$(MAKE) icarus
	$(PY) -m pytest -v -n $(JOBS) --dist worksteal --durations=10 tests
	signoff run $(CONFIG)

# write doc/spec.rst from the spec check of the last full signoff run
.PHONY: spec-report
spec-report: venv
	$(PY) -m monopitch.study.report build/signoff/monopitch/spec

.PHONY: icarus

# check the adder logic views on the DBFA truth table with Icarus
icarus:
	$(PYTHON) tb/run_bench.py

# copy the rebuilt abstracts over the committed ones
update-views: views
	cp build/lef/*.lef lef/

clean:
	rm -rf build
