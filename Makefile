PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
CONFIG := signoff/sorvane.toml
export PDK_ROOT

.PHONY: all build sizing logic converter test clean

all: build converter

build: sizing logic

# gm/ID, switch and block sizing tables from the kit
sizing: build/sizing/gmid_tt.csv build/sizing/switch_ron.csv
	$(PYTHON) sizing/bias.py --tables build/sizing > build/sizing/bias.txt
	$(PYTHON) sizing/opamp.py --tables build/sizing > build/sizing/opamp.txt
	$(PYTHON) sizing/comparator.py --tables build/sizing > build/sizing/comparator.txt
	$(PYTHON) sizing/level_shifter.py --tables build/sizing > build/sizing/level_shifter.txt

build/sizing/gmid_tt.csv: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py --out build/sizing

build/sizing/switch_ron.csv: sizing/switches.py sizing/kit.py
	$(PYTHON) sizing/switches.py --out build/sizing

# control logic onto the kit's cells, then its transistor netlist
logic: build/ctrl/sorvane_ctrl.spice

build/ctrl/sorvane_ctrl.json: rtl/sorvane_ctrl.sv rtl/synth.tcl
	mkdir -p build/ctrl
	OUT=build/ctrl LIB=$(CELL_LIB) TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl

build/ctrl/sorvane_ctrl.spice: build/ctrl/sorvane_ctrl.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $(CELL_SPICE) $@

# main job: the whole converter at typical, 12 and 24 pF
converter: logic
	signoff sim $(CONFIG) converter_12p --corner tt
	signoff sim $(CONFIG) converter_24p --corner tt

# the README's test command: the open items, the tests and the whole sign-off run
test: build
	@echo "open items, signoff/pending:"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
