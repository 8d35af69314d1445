# ----------------------------------------------------------------------------
# Makefile    Build, sign off and test the latch_sa block
# ----------------------------------------------------------------------------

PYTHON_BASE ?= python3.11
VENV        ?= .venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     ?= signoff
CELL        := latch_sa

.PHONY: all netlist cells layout signoff test clean

all: signoff

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Views built from source
# ----------------------------------------------------------------------------

# The committed schematic is rebuilt into build/ for signoff's rebuilt check,
# and only `make cells` writes it into cells/.
netlist: $(VENV)/installed
	$(PYTHON) -m lacsa netlist --output build/netlist/$(CELL).spice

cells: $(VENV)/installed
	$(PYTHON) -m lacsa netlist --output cells/$(CELL).spice

layout: $(VENV)/installed
	$(PYTHON) -m lacsa layout --output build/gds/$(CELL).gds

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: netlist layout
	PATH="$(abspath $(VENV))/bin:$$PATH" $(SIGNOFF) run signoff/$(CELL).toml

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
