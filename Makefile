# Irilay: draw every primitive and block, then judge them with signoff.

SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml signoff/rectifier.toml signoff/por.toml
BUILD = build
VENV ?= .venv
# BASE PYTHON of the environment: the first python3.11, python3.12 or python3 on PATH that is 3.11 or newer and
# has tkinter, because CACE imports it and Debian's own python3.11 comes without it
PYTHON_PROBE = import sys, tkinter; sys.exit(sys.version_info < (3, 11))
BASE_PYTHON ?= $(firstword $(foreach candidate,$(shell which -a python3.11 python3.12 python3 2>/dev/null),\
	$(shell $(candidate) -c '$(PYTHON_PROBE)' >/dev/null 2>&1 && echo $(candidate))))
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
	$(PYTHON) -m irilay.measure.comparator --decks --candidate cmp_edge --out benches/rectifier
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
# the comparator's charge budget, the wiring fit to the first comparator's extraction, the chosen comparator's
# drawn wiring net by net beside its estimate, and the comparator chosen from the candidates' recorded runs;
# the reset's threshold budget from its device table
sizing: env $(BUILD)/gds/cmp_adc.gds
	$(PYTHON) -m irilay.sizing.rectifier
	$(PYTHON) -m irilay.sizing.check
	$(PYTHON) -m irilay.sizing.budget
	$(SIGNOFF) extract irilay/sizing/data/cmp_adc.toml cmp_adc --out $(BUILD)/wiring/extract --to $(BUILD)/wiring/extracted
	$(PYTHON) -m irilay.sizing.wiring --net ramp --net below
	$(SIGNOFF) extract signoff/rectifier.toml cmp_edge --out $(BUILD)/wiring/extract_edge --to $(BUILD)/wiring/extracted
	$(PYTHON) -m irilay.sizing.wiring --compare cmp_edge --netlist $(BUILD)/wiring/extracted/cmp_edge.spice
	$(PYTHON) -m irilay.sizing.choice
	$(PYTHON) -m irilay.sizing.por

# the first comparator's drawing, which the wiring fit reads, unless the layouts are built already
$(BUILD)/gds/cmp_adc.gds: | env
	$(PYTHON) -m irilay.build --out $(BUILD)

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
	@if [ -z "$(BASE_PYTHON)" ]; then \
		echo "make env: no python3.11, python3.12 or python3 on PATH is Python 3.11 or newer with tkinter, which CACE imports." >&2; \
		echo "make env: Debian's own python3.11 has no tkinter. Use a Python 3.11 built with Tk, and name it with BASE_PYTHON=PATH if it is not on PATH." >&2; \
		exit 1; \
	fi
	@$(BASE_PYTHON) -c '$(PYTHON_PROBE)' >/dev/null 2>&1 || { \
		echo "make env: BASE_PYTHON=$(BASE_PYTHON) is not Python 3.11 or newer with tkinter, which CACE imports." >&2; \
		echo "make env: Debian's own python3.11 has no tkinter. Use a Python 3.11 built with Tk." >&2; \
		exit 1; }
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
