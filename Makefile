# Irilay: draw every primitive and block, then judge them with signoff.

SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml signoff/rectifier.toml signoff/por.toml
BUILD = build
VENV ?= .venv
BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV_BIN = $(abspath $(VENV))/bin
PYTHON ?= $(VENV_BIN)/python
CACE ?= $(VENV_BIN)/cace

# signoff runs the bench post scripts as python3, which must be the environment's
export PATH := $(VENV_BIN):$(PATH)

.PHONY: all env layouts views decks rings sizing signoff cace test clean

all: decks signoff

# LAYOUTS, SCHEMATICS AND NETLISTS from source
layouts: env
	$(PYTHON) -m irilay.build --out $(BUILD)

# BENCH DECKS from their generator
decks: env
	$(PYTHON) -m irilay.measure.ron --decks sw_n_w200_fw20_l0p5 sw_p_w300_fw25_l0p5
	$(PYTHON) -m irilay.measure.rectifier_decks
	$(PYTHON) -m irilay.measure.por_decks

# COMMITTED VIEWS refreshed from the build
views: env
	rm -rf $(BUILD)/views
	$(PYTHON) -m irilay.build --out $(BUILD)/views
	mkdir -p xschem netlist
	rm -f xschem/*.sch xschem/*.sym netlist/*.spice
	cp $(BUILD)/views/xschem/*.sch $(BUILD)/views/xschem/*.sym xschem/
	cp $(BUILD)/views/netlist/*.spice netlist/

# GUARD RINGS of every power switch and comparator, alone and in the rectifier's top cell
rings: env
	@set -e; for gds in $(BUILD)/gds/sw_*.gds $(BUILD)/gds/cmp_*.gds $(BUILD)/gds/rectifier.gds; do $(PYTHON) -m irilay.checks.rings $$gds; done

# RECTIFIER SIZING from the device and comparator tables, and its predictions against the recorded runs;
# the reset's threshold budget from its device table
sizing: env
	$(PYTHON) -m irilay.sizing.rectifier
	$(PYTHON) -m irilay.sizing.check
	$(PYTHON) -m irilay.sizing.por

signoff: layouts
	@for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

# CACE on one parameter of the primitives datasheet, at schematic level
cace: env
	rm -rf $(BUILD)/cace
	$(PYTHON) -m irilay.views.cace corners $(BUILD)/cace/corners
	mkdir -p "$$HOME/.xschem"
	status=0; \
	$(CACE) cace/primitives.yaml --source schematic --parameter ron --jobs 2 --no-plot --no-progress-bar \
		> $(BUILD)/cace/cace.log 2>&1 || status=$$?; \
	$(PYTHON) -m irilay.views.cace report --datasheet cace/primitives.yaml --parameter ron --status $$status \
		--cace "$(CACE)" --runs $(BUILD)/cace/runs --log $(BUILD)/cace/cace.log --out $(BUILD)/cace/primitives.md

# PYTHON ENVIRONMENT with the test and characterisation extras, made when missing or older than pyproject.toml
env: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q -e '.[test,characterise]'
	$(VENV)/bin/cace --version
	touch $@

test: layouts
	$(PYTHON) -m pytest -q
	$(MAKE) rings
	$(MAKE) sizing
	$(MAKE) cace
	@for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
