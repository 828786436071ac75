# Irilay: draw every primitive, then judge it with signoff.

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml
BUILD = build

.PHONY: all layouts views decks signoff test clean

all: decks signoff

# LAYOUTS, SCHEMATICS AND NETLISTS from source
layouts:
	$(PYTHON) -m irilay.build --out $(BUILD)

# BENCH DECKS from their generator
decks:
	$(PYTHON) -m irilay.measure.ron --decks sw_n_w200_fw20_l0p5 sw_p_w300_fw25_l0p5

# COMMITTED VIEWS refreshed from the build
views:
	rm -rf $(BUILD)/views
	$(PYTHON) -m irilay.build --out $(BUILD)/views
	mkdir -p xschem netlist
	rm -f xschem/*.sch xschem/*.sym netlist/*.spice
	cp $(BUILD)/views/xschem/*.sch $(BUILD)/views/xschem/*.sym xschem/
	cp $(BUILD)/views/netlist/*.spice netlist/

signoff: layouts
	@for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: layouts
	$(PYTHON) -m pytest -q
	@for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
