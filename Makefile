ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is unset: set it to the folder that holds the ihp-sg13g2 kit)
endif
KIT := $(PDK_ROOT)/ihp-sg13g2
ifeq ($(wildcard $(KIT)/libs.tech),)
$(error no ihp-sg13g2 kit under PDK_ROOT = $(PDK_ROOT))
endif
CELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
CONFIG := signoff/sorvane.toml
# whole-converter runs recorded outside the sign-off run
RECORDS := records/converter_records.toml
JOBS ?= $(shell nproc)
export PDK_ROOT

.PHONY: all build sizing logic converter test clean crossings threshold-24p sweep flow

all: build converter

build: sizing logic cosim extracted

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

# stock OpenROAD flow of the control logic, outside the repository in build/flow
flow:
	flow/run.sh

# main job: the whole converter at typical, 12 and 24 pF
converter: build
	signoff sim $(CONFIG) converter_12p --corner tt
	signoff sim $(CONFIG) converter_24p --corner tt

# the README's test command: the open items, the tests, the own layout rules and both sign-off runs
test: build
	@echo "open items, signoff/pending:"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests
	$(MAKE) layout-rules
	@# the drawn core's run goes beside the converter's at a lower priority, on the cores that the
	@# converter's last long runs leave idle; its output follows the converter's
	nice -n 10 signoff run signoff/cvc_core.toml > build/cvc_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); status=$$?; \
	wait $$core; core_status=$$?; \
	echo "signoff run signoff/cvc_core.toml (build/cvc_core.log):"; cat build/cvc_core.log; \
	test $$status -eq 0 && test $$core_status -eq 0

# records outside the sign-off run, written to doc/
crossings: build
	signoff run records/crossings.toml -j $(JOBS) > build/crossings.log; status=$$?; \
	tail -n 1 build/crossings.log; \
	$(PYTHON) doc/plots/crossings_table.py build/signoff/crossings/spec/values.csv doc/crossings.rst && \
	test $$status -eq 0

threshold-24p: build
	signoff sim -j 2 $(CONFIG) threshold_24p --corner tt --samples 30 --out build/signoff/threshold_24p-tt
	signoff sim -j 2 $(CONFIG) threshold_24p --corner slow --samples 30 --out build/signoff/threshold_24p-slow
	signoff sim -j 2 $(CONFIG) threshold_24p --corner fast --samples 30 --out build/signoff/threshold_24p-fast

# model bench at each corner, the model over Cx from 4 to 24 pF, and its transfer curve, into doc/
sweep: extracted
	$(PYTHON) -m model.sweep
	$(PYTHON) doc/plots/transfer_curve.py build/sweep/sweep.csv doc/transfer_curve.png

clean:
	rm -rf build

# co-simulated control logic
.PHONY: cosim converter-robustness converter-mismatch-fast converter-caps-high
cosim: build/cosim/sorvane_ctrl.vvp

build/cosim/sorvane_ctrl.vvp: rtl/sorvane_ctrl_cosim.sv rtl/sorvane_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -s sorvane_ctrl_cosim -o $@ rtl/sorvane_ctrl_cosim.sv rtl/sorvane_ctrl.sv

# power-down sequence: PD asserted half way up a ramp and released 5 us later, at the typical corner,
# outside CI; the post step prints its figures and fails on a broken check
.PHONY: pd-midramp
pd-midramp: logic extracted
	signoff sim $(RECORDS) pd_midramp --corner tt --out build/signoff/pd_midramp-tt

# op-amp B's second Miller plate through the integrator resets at fast, at 21 pF and 24 pF,
# outside CI (failure note 'Reset kick on the second Miller plates')
.PHONY: opamp-reset-kick
opamp-reset-kick: cosim extracted
	signoff sim $(RECORDS) opamp_reset_kick --corner fast --out build/signoff/opamp_reset_kick-fast-21p
	signoff sim $(RECORDS) opamp_reset_kick --corner fast --at gap_um=0.368915 --out build/signoff/opamp_reset_kick-fast-24p

# reset entry: RST_N pulsed low for 100 ns in a ck1 phase at 12 pF and the typical corner, outside CI; the
# post step prints the largest overlap of ck1 and ck2 at the shifter outputs and fails on a broken check
.PHONY: rst-midramp
rst-midramp: cosim extracted
	signoff sim $(RECORDS) rst_midramp --corner tt --out build/signoff/rst_midramp-tt

# whole-converter records outside the sign-off run, kept in doc/cosimulation.rst

build/records/top_reordered.inc: benches/top.inc
	mkdir -p build/records
	awk 'NR == FNR { line[$$1] = $$0; next } $$1 == "VDDA" { print line["XDUT"]; next } \
		$$1 == "XDUT" { print line["VDDA"]; next } { print } \
		END { exit !("VDDA" in line && "XDUT" in line) }' $< $< > $@

converter-robustness: cosim build/records/top_reordered.inc
	signoff sim $(RECORDS) converter_24p_reordered --corner tt --out build/signoff/converter_24p-tt-reordered
	signoff sim $(CONFIG) converter_24p --corner tt --at rref=1000 --out build/signoff/converter_24p-tt-rref1k

converter-mismatch-fast: cosim
	signoff sim -j 2 $(RECORDS) converter_12p --corner fast --out build/signoff/converter_12p-fast-mismatch

converter-caps-high: cosim
	signoff sim $(RECORDS) converter_12p_caps_high --corner tt --out build/signoff/converter_12p-tt-caps-high

# layout of the CVC core
.PHONY: layout layout-rules extracted
LAYOUT_CELLS := opamp cvc_switch cvc_caps

# the three cells at once, each script with one KLayout that makes its PCells on a first build
layout:
	pids=""; for cell in $(LAYOUT_CELLS); do $(PYTHON) layout/$$cell.py --out build/gds/$$cell.gds & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

layout-rules: layout
	$(PYTHON) layout/rules.py $(LAYOUT_CELLS:%=build/gds/%.gds)

# Magic's netlists of the core with parallel fingers merged, which the whole-converter benches simulate
extracted: layout
	signoff extract signoff/cvc_core.toml $(LAYOUT_CELLS)
	for cell in $(LAYOUT_CELLS); do $(PYTHON) layout/merge.py build/extracted/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; done
