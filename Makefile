# cunlink build

SPEC ?= specs/supply_tile.tcl
DESIGN ?= supply_tile
BUILD := build/$(DESIGN)
PYTHON_EXE ?= python3
CUNLINK := bin/cunlink

.PHONY: all size layout analyze check-model link-report signoff test check-layout clean

all: layout analyze check-model

size:
	$(CUNLINK) size $(SPEC)

layout: size
	$(CUNLINK) layout $(SPEC)

analyze: size
	$(CUNLINK) analyze $(SPEC)

check-model: size
	$(CUNLINK) check-model $(SPEC)

link-report: size
	$(CUNLINK) check-model $(SPEC) --report doc/link_check.md

check-layout:
	$(PYTHON_EXE) checks/guard_ring.py $(BUILD)/gds/power_osc.gds --cell power_osc --ground GND

signoff: all
	signoff run signoff/cunlink.toml

test: all
	tclsh tests/all.tcl
	CUNLINK_OSC_GDS=$(BUILD)/gds/power_osc.gds $(PYTHON_EXE) -m unittest -v tests/test_guard_ring.py

clean:
	rm -rf build
