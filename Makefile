# gesteer: SiGe HBT CML cells for IHP SG13G2.
#   make            every view of every cell of $(LIBRARY) under build/
#   make views      copy the committed views (CDL, LEF, Verilog) from build/
#   make setup      pytest and the klayout-pex venv (build/kpex-venv), once
#   make pex        extraction of every cell of $(LIBRARY)
#   make check      unit tests (pytest)
#   make signoff    signoff run signoff/gesteer.toml
#   make test       check, then signoff
#   make clean      remove build/

PYTHON ?= $(or $(PYTHON_EXE),python3)
LIBRARY ?= library.toml

# A failing command in a recipe line stops make; pipes keep the first failure.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

.PHONY: all views setup pex check signoff test clean

all:
	$(PYTHON) -m gesteer library $(LIBRARY)

# The committed views; signoff's rebuilt check compares them with build/. cp fails when a
# kind was not built (no file matches), so an empty build is an error, not an empty copy.
views:
	mkdir -p cells lef verilog
	cp build/cdl/*.cdl cells/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# Everything the two commands need beyond the machine's tools: pytest in $(PYTHON)'s
# environment and the klayout-pex venv. Each step is skipped when already there.
setup:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m gesteer.pex --setup

pex: all setup
	$(PYTHON) -m gesteer.pex --library $(LIBRARY)

# pytest exits 5 when it collects no test: that is a failure here as any other non-zero.
check: setup
	rc=0; $(PYTHON) -m pytest -q || rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "check: pytest collected no tests" >&2; fi; \
	exit $$rc

signoff: all pex
	signoff run signoff/gesteer.toml

test: check
	$(MAKE) signoff

clean:
	rm -rf build
