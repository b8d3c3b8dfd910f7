# gesteer library build

PYTHON ?= $(or $(PYTHON_EXE),python3)
LIBRARY ?= library.toml

# A failing command in a recipe line stops make; pipes keep the first failure.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

.PHONY: all views setup pex liberty lib check signoff test clean reports datasheets

all:
	$(PYTHON) -m gesteer library $(LIBRARY)

# Copy the built views to the committed folders. cp fails when a kind was not built, so an
# empty build is an error rather than an empty copy.
views:
	mkdir -p cells lef verilog
	cp build/cdl/*.cdl cells/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# install pytest, matplotlib and the klayout-pex venv, each once
setup:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m gesteer.pex --setup

pex: all setup
	$(PYTHON) -m gesteer.pex --library $(LIBRARY)

# Liberty of the default library at tt and ss from ngspice runs on build/pex, into build/lib
liberty: pex
	$(PYTHON) -m gesteer.characterise

# copy the characterised Liberty to the committed folder, then make the views again so that
# the Verilog takes its specify delays from it
lib: liberty
	mkdir -p lib
	cp build/lib/gesteer_tt.lib build/lib/gesteer_ss.lib lib/
	$(PYTHON) -m gesteer library $(LIBRARY)
	$(MAKE) views

# Treat pytest's exit 5 (no test collected) as the failure it is.
# Extract first, because the tests read build/pex and some simulate it.
check: pex
	rc=0; $(PYTHON) -m pytest -q || rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "check: pytest collected no tests" >&2; fi; \
	exit $$rc

signoff: all pex liberty
	signoff run signoff/gesteer.toml

test: check
	$(MAKE) signoff

# Measured tables from signoff's runs of each bench, both corners and the supply points. The
# benches simulate build/pex, which `make pex` writes. signoff sim exits 1 when a row is
# missed, which the table records rather than stops on. A bench that failed printed no
# figures, and the collector refuses its run.
CELLS ?= gs_bias gs_buf_1 gs_mux2_1 gs_dlat_1 gs_ef_1

reports:
	for cell in $(CELLS); do \
	  PYTHON_EXE=$(PYTHON) signoff sim signoff/gesteer.toml $$cell || [ $$? -eq 1 ]; \
	  $(PYTHON) -m gesteer.datasheet table $$cell; \
	done

# datasheets from the committed tables, with PDFs under build/datasheets. The PDF's layout
# picture reads build/gds and its supply-current plot simulates build/pex, so extract first.
datasheets: pex
	for cell in $(CELLS); do $(PYTHON) -m gesteer.datasheet sheet $$cell; done

clean:
	rm -rf build
