# Encoder through the stock OpenROAD flow, and its routed netlist as kit cells

BUILD ?= build
PDK_ROOT ?= /opt/pdk
LOGIC := $(BUILD)/logic
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: flow flow-report routed

flow:
	bash scripts/flow.sh

# Judge the last run again without running it
flow-report:
	bash scripts/flow.sh --report

routed: $(LOGIC)/encoder_routed.spice

$(LOGIC)/encoder_routed.v: rtl/encoder.sv flow/encoder/config.mk flow/encoder/constraint.sdc flow/encoder/post_cts.tcl scripts/flow.sh
	bash scripts/flow.sh

# Port order as encoder_gates
$(LOGIC)/encoder_routed.spice: $(LOGIC)/encoder_routed.v scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $(CELL_SPICE) $@ encoder_routed
