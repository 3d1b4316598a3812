# safefold-adc build

SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM_HOME := $(abspath $(BUILD))/xschem_home

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a writable HOME with .xschem in it
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc -o ../$(BUILD)/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

include mk/logic.mk
include mk/flow.mk

# measurements, compiled by Verilator
MEASURE_FLAGS := --binary -j 4 -Wall -Wno-fatal -Wno-UNUSEDSIGNAL
MEASURES := convert_judge beat_error transfer sndr

.PHONY: measures test-measures
measures: $(foreach m,$(MEASURES),$(BUILD)/meas/$(m)/$(m))

$(BUILD)/meas/convert_judge/convert_judge: meas/record_pkg.sv meas/convert_judge.sv
	@mkdir -p $(@D)
	verilator $(MEASURE_FLAGS) --top-module convert_judge -Mdir $(@D) $^ -o convert_judge >/dev/null

$(BUILD)/meas/beat_error/beat_error: meas/record_pkg.sv meas/beat_error.sv
	@mkdir -p $(@D)
	verilator $(MEASURE_FLAGS) --top-module beat_error -Mdir $(@D) $^ -o beat_error >/dev/null

$(BUILD)/meas/sndr/sndr: meas/record_pkg.sv meas/sndr.sv
	@mkdir -p $(@D)
	verilator $(MEASURE_FLAGS) --top-module sndr -Mdir $(@D) $^ -o sndr >/dev/null

# the transfer decodes through the encoder RTL itself
$(BUILD)/meas/transfer/transfer: meas/sweep_pkg.sv meas/sweep_decoder.sv meas/transfer.sv rtl/encoder.sv
	@mkdir -p $(@D)
	verilator $(MEASURE_FLAGS) --timing --top-module transfer -Mdir $(@D) $^ -o transfer >/dev/null

# the trim procedure shares the sweep reader and decodes through the encoder RTL
measures: $(BUILD)/meas/trim_procedure/trim_procedure

$(BUILD)/meas/trim_procedure/trim_procedure: meas/sweep_pkg.sv meas/trim_pkg.sv meas/sweep_decoder.sv meas/trim_procedure.sv rtl/encoder.sv
	@mkdir -p $(@D)
	verilator $(MEASURE_FLAGS) --timing --top-module trim_procedure -Mdir $(@D) $^ -o trim_procedure >/dev/null

test-measures: measures
	bash tests/meas/convert_judge.sh
	bash tests/meas/beat_error.sh
	bash tests/meas/transfer.sh
	bash tests/meas/trim_procedure.sh
	bash tests/meas/sndr.sh

# real-number model, its sine record and its trim tester, compiled by Verilator
MODEL_FLAGS := --binary --timing -j 4 -Wall -Wno-fatal -Wno-UNUSEDSIGNAL -Wno-TIMESCALEMOD -Wno-ZERODLY
MODEL_SOURCES := model/fold_pkg.sv model/block_pkg.sv rtl/encoder.sv model/safefold_model.sv model/sample_clock.sv

.PHONY: model
model: $(BUILD)/model/sine_record/sine_record $(BUILD)/model/trim_tester/trim_tester

$(BUILD)/model/sine_record/sine_record: $(MODEL_SOURCES) model/sine_record.sv
	@mkdir -p $(@D)
	verilator $(MODEL_FLAGS) --top-module sine_record -Mdir $(@D) $^ -o sine_record >/dev/null

$(BUILD)/model/trim_tester/trim_tester: meas/trim_pkg.sv $(MODEL_SOURCES) model/trim_tester.sv
	@mkdir -p $(@D)
	verilator $(MODEL_FLAGS) --top-module trim_tester -Mdir $(@D) $^ -o trim_tester >/dev/null

# fine core layout, drawn by Magic from one script into build/gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(BUILD)/gds/fine_core.gds $(BUILD)/extracted/fine_core.spice

$(BUILD)/gds/fine_core.gds: layout/fine_core.tcl
	@mkdir -p $(BUILD)/layout $(BUILD)/gds
	rm -f $(BUILD)/layout/*.mag $@
	cd $(BUILD)/layout && $(MAGIC) ../../layout/fine_core.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; tail -20 $(BUILD)/layout/magic.log; exit 1; }

# capacitance-only extraction, each device's fingers merged back into one
$(BUILD)/extracted/fine_core.spice: $(BUILD)/gds/fine_core.gds layout/extract.tcl tools/merge_fingers.py spice/fine_core.spice
	@mkdir -p $(BUILD)/extracted
	rm -f $(BUILD)/extracted/fine_core_fingers.spice $@
	cd $(BUILD)/layout && $(MAGIC) ../../layout/extract.tcl > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/fine_core_fingers.spice spice/fine_core.spice fine_core $@

# everything the benches need, from source
.PHONY: build test signoff
build: netlists measures model cosim gates routed layout

# short tests of the measurements and the encoder, then the whole sign-off
test: build
	bash tests/run_tests.sh
	signoff run signoff/fine_core.toml
	signoff run signoff/safefold.toml

signoff: build
	signoff run signoff/fine_core.toml
	signoff run signoff/safefold.toml

# build, then convert a 110% test tone at the typical corner
.PHONY: tone
tone: build
	signoff sim signoff/safefold.toml convert --corner tt

# block benches at the crossed corners, recorded in doc/crossed_corners.md
.PHONY: crossed-corners
crossed-corners: build
	bash scripts/crossed_corners.sh

# coarse and fine path timing at full slope over the supplies and temperatures, recorded in doc/coarse_timing.md
.PHONY: coarse-timing
coarse-timing: build
	bash scripts/coarse_timing.sh

# crossing sigma of the fine core over 40 mismatch samples, recorded in doc/folder_mismatch.md
.PHONY: folder-mismatch
folder-mismatch: build
	bash scripts/folder_mismatch.sh
