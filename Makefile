# cunlink build

SPEC ?= specs/supply_tile.tcl
DESIGN ?= supply_tile
BUILD := build/$(DESIGN)
PYTHON_EXE ?= python3
CUNLINK := bin/cunlink

.PHONY: all size layout extract analyze check-model link-report link-study signoff test check-layout clean

SIZED := $(BUILD)/sizing.tcl
DRAWN := $(BUILD)/gds/.drawn
EXTRACTED := $(BUILD)/extracted/.extracted

all: layout extract analyze check-model

size: $(SIZED)

$(SIZED): $(SPEC) $(wildcard lib/cunlink/*.tcl) $(wildcard templates/*.sp) doc/link_study.tcl
	$(CUNLINK) size $(SPEC)

layout: $(DRAWN)

$(DRAWN): $(SIZED) $(wildcard layout/*.py)
	$(CUNLINK) layout $(SPEC)
	touch $@

CELLS ?= power_osc rectifier reservoir

extract: $(EXTRACTED)

$(EXTRACTED): $(DRAWN) layout/extract.tcl layout/extract.sh
	for cell in $(CELLS); do \
		layout/extract.sh $$cell $(BUILD)/gds/$$cell.gds $(BUILD)/netlists/$$cell.spice \
			$(BUILD)/extracted/$$cell.spice c || exit 1; \
	done
	touch $@

analyze: size
	$(CUNLINK) analyze $(SPEC)

check-model: size
	$(CUNLINK) check-model $(SPEC)

link-report: size
	$(CUNLINK) check-model $(SPEC) --report doc/link_check.md

# The study sizes the cells itself, because cunlink size needs its record to choose the window
link-study:
	$(CUNLINK) study $(SPEC) --report doc/link_study.md --study doc/link_study.tcl

LAYOUT_CELLS := power_osc rectifier reservoir bandgap

# The kit rules run on every cell before the make fails, so one report shows every miss
check-layout:
	$(PYTHON_EXE) checks/guard_ring.py $(BUILD)/gds/power_osc.gds --cell power_osc --ground GND
	$(PYTHON_EXE) checks/guard_ring.py $(BUILD)/gds/rectifier.gds --cell rectifier --ground GND
	status=0; for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) checks/kit_rules.py $(BUILD)/gds/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

signoff: all
	signoff run signoff/cunlink.toml

test: all
	CUNLINK_BUILD=build tclsh tests/all.tcl
	CUNLINK_OSC_GDS=$(BUILD)/gds/power_osc.gds $(PYTHON_EXE) -m unittest -v tests/test_guard_ring.py
	$(PYTHON_EXE) -m unittest -v tests/test_kit_rules.py
	$(MAKE) check-layout

clean:
	rm -rf build
