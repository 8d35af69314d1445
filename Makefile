# ----------------------------------------------------------------------------
# Makefile    Build, sign off and test the latch_sa block
# ----------------------------------------------------------------------------

PYTHON_BASE ?= python3.11
VENV        ?= .venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     ?= signoff
CELL        := latch_sa

.PHONY: all netlist cells layout lut lut-sizing extract predict aged aged-schematic signoff test clean
.PHONY: offset-check offset-calibration offset-500 predict-space search search-benchmark

all: signoff

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

# The package is installed editable, so the lacsa command runs this clone's sources.
$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet --editable ".[test]"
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
# Device tables, the prediction check and the aged bench
# ----------------------------------------------------------------------------

# lut-sizing sweeps the geometries of the committed sizing and of the bench's
# drivers, which the prediction check and the aged bench read; lut sweeps every
# length and width of the search as well. Each is a file target that runs
# again only when its inputs change, and a run sweeps only what a table lacks.
LUT_INPUTS := sizing/$(CELL).json benches/stimulus.sp lacsa/layout.py $(wildcard lacsa/lut/*.py)
LUT_SIZING := build/lut/$(CELL).swept
LUT_FULL   := build/lut/full.swept

$(LUT_SIZING): $(LUT_INPUTS) | $(VENV)/installed
	$(PYTHON) -m lacsa.lut
	touch $@

$(LUT_FULL): $(LUT_INPUTS) | $(VENV)/installed
	$(PYTHON) -m lacsa.lut --full
	touch $@

lut-sizing: $(LUT_SIZING)

lut: $(LUT_FULL)

# The prediction check and the aged bench at every corner on a fresh
# extraction, outside signoff
extract: layout
	$(SIGNOFF) extract signoff/$(CELL).toml --out build/extract-log

predict: lut-sizing extract
	$(PYTHON) -m lacsa.predict --netlist build/extracted/$(CELL).spice

aged: lut-sizing extract
	$(PYTHON) -m lacsa.aging --netlist build/extracted/$(CELL).spice

# The aged-delay test: on the committed schematic at every corner, the
# worse-polarity delay must never shorten with aging, and the estimate must
# stay within 35 % of every aged run.
aged-schematic: lut-sizing
	$(PYTHON) -m lacsa.aging --netlist cells/$(CELL).spice --folder build/aged-schematic

# ----------------------------------------------------------------------------
# Sizing search, outside CI
# ----------------------------------------------------------------------------

# The search's estimate stage resizes the last extraction of the committed
# sizing, and every centre of its ngspice stage is drawn and extracted. It
# reads the tables of make lut, which it does not sweep again.
SEARCH_TRIALS          ?= 60
SEARCH_ESTIMATE_TRIALS ?= 3000
SEARCH_SEED            ?= 1
SEARCH_FLAGS           ?=

search: extract
	$(PYTHON) -m lacsa.search --trials $(SEARCH_TRIALS) --estimate-trials $(SEARCH_ESTIMATE_TRIALS) \
		--seed $(SEARCH_SEED) $(SEARCH_FLAGS)

# The two-stage search, plain TPE and random sampling on one ngspice trial
# budget, each at three seeds
search-benchmark: extract
	$(PYTHON) -m lacsa.search.benchmark --trials $(SEARCH_TRIALS) --estimate-trials $(SEARCH_ESTIMATE_TRIALS) \
		--seeds 1 2 3

# ----------------------------------------------------------------------------
# Offset samples of own seeds and the estimate across the search, outside CI
# ----------------------------------------------------------------------------

# offset-500 must hold every corner before a new sizing is committed.
# offset-check runs on every committed sizing, and its misses are listed.
# offset-calibration then stores the ratio of the 500-sample sigma to the
# estimate at ss_lv_cold, which the search reads.
offset-check: layout
	$(PYTHON) -m lacsa.checks.monte_carlo --samples 30 --seed 101 --limit 11.7 --out build/offset-check

offset-500: layout
	$(PYTHON) -m lacsa.checks.monte_carlo --samples 500 --seed 102 --limit 14.2 --out build/offset-500

offset-calibration: extract
	$(PYTHON) -m lacsa.search.calibration --runs build/offset-500 --output sizing/$(CELL).calibration.json

# predict-space holds the delay estimate to ngspice on the 12 sizings that
# python -m lacsa.checks.predict_space --generate draws across the search's
# ranges, each with tables of its own, at tt, ss_lv_hot and ff_hv_cold.
predict-space: $(VENV)/installed
	$(PYTHON) -m lacsa.checks.predict_space --out build/predict-space

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: netlist layout lut-sizing aged-schematic
	PATH="$(abspath $(VENV))/bin:$$PATH" $(SIGNOFF) run signoff/$(CELL).toml

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
