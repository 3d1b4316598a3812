# safefold-adc build

SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/cells/*.cell)))
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM_HOME := $(abspath $(BUILD))/xschem_home

.PHONY: all schematics netlists clean
.SECONDARY: $(SCHEMATICS) $(CELLS:%=xschem/%.sym)

all: netlists

schematics: $(SCHEMATICS)

netlists: $(NETLISTS)

# schematic and symbol from the cell description
xschem/%.sch xschem/%.sym: xschem/cells/%.cell tools/schgen.py
	$(PYTHON) tools/schgen.py $< xschem

# xschem needs a writable HOME with .xschem in it
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc -o ../$(BUILD)/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
