# Encoder logic, benches, co-simulation library and gate netlist

BUILD ?= build
PDK_ROOT ?= /opt/pdk
LOGIC := $(BUILD)/logic
ENCODER_RTL := rtl/encoder.sv
LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic encoder-tb encoder-reset-tb encoder-bench cosim gates

logic: encoder-bench cosim gates

encoder-tb: $(LOGIC)/encoder_tb/encoder_tb

encoder-reset-tb: $(LOGIC)/encoder_reset_tb.vvp

encoder-bench:
	scripts/encoder_bench.sh

cosim: $(LOGIC)/encoder_cosim.so

gates: $(LOGIC)/encoder_gates.spice

# Verilator bench around the model's front-end equations
$(LOGIC)/encoder_tb/encoder_tb: model/fold_pkg.sv $(ENCODER_RTL) tb/encoder_tb.sv
	@mkdir -p $(@D)
	verilator --binary --timing --timescale 1ns/1ps -j 2 --top-module encoder_tb \
	  -Mdir $(@D) -o encoder_tb model/fold_pkg.sv $(ENCODER_RTL) tb/encoder_tb.sv >$(@D)/build.log 2>&1 \
	  || { tail -20 $(@D)/build.log; exit 1; }

# Icarus reset test
$(LOGIC)/encoder_reset_tb.vvp: $(ENCODER_RTL) tb/encoder_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(ENCODER_RTL) tb/encoder_reset_tb.sv

# Shared library for d_cosim
# vlnggen only takes its output name from a .v source, so the library comes out as .so and is renamed.
$(LOGIC)/encoder_cosim.so: rtl/encoder_cosim.sv $(ENCODER_RTL)
	rm -rf $(LOGIC)/cosim
	mkdir -p $(LOGIC)/cosim
	cd $(LOGIC)/cosim && ngspice -- vlnggen --top-module encoder_cosim \
	  $(abspath rtl/encoder_cosim.sv) $(abspath $(ENCODER_RTL)) >build.log 2>&1
	test -f $(LOGIC)/cosim/.so || { tail -20 $(LOGIC)/cosim/build.log; exit 1; }
	mv $(LOGIC)/cosim/.so $@

# Gate netlist on sky130_fd_sc_hd
# Port order of encoder_gates: vdd vss clk rst_n fine_0 to fine_15 coarse_0 to coarse_2 code_0 to code_5 ovf unf.
# The lpflow and probe cells are left out, as in the OpenROAD platform.
AVOID_CELLS := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
SYNTH_SCRIPT := read_verilog -sv $(ENCODER_RTL); synth -top encoder -flatten; \
  dfflibmap $(AVOID_CELLS) -liberty $(LIBERTY_TT); abc $(AVOID_CELLS) -liberty $(LIBERTY_TT); \
  setundef -zero; hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
  rename -hide w:* x:* %d; opt_clean -purge; \
  tee -q -o $(LOGIC)/encoder_gates.stat stat -liberty $(LIBERTY_TT); \
  write_verilog -noattr -noexpr -nohex -nodec $(LOGIC)/encoder_gates.v

$(LOGIC)/encoder_gates.v: $(ENCODER_RTL)
	@mkdir -p $(@D)
	yosys -q -l $(LOGIC)/synth.log -p '$(SYNTH_SCRIPT)'

# Write the cells as kit subcircuit calls

$(LOGIC)/encoder_gates.spice: $(LOGIC)/encoder_gates.v scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $(CELL_SPICE) $@
