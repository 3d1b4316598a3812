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

# Verilator bench around the analytic front end
$(LOGIC)/encoder_tb/encoder_tb: $(ENCODER_RTL) tb/encoder_tb.sv
	@mkdir -p $(@D)
	verilator --binary --timing --timescale 1ns/1ps -j 2 --top-module encoder_tb \
	  -Mdir $(@D) -o encoder_tb $(ENCODER_RTL) tb/encoder_tb.sv >$(@D)/build.log 2>&1 \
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
# Pins follow each cell's .subckt line in the kit netlist, with the bodies tied to the rails.
define GATES_TO_SPICE
import re, sys

netlist, library, output = sys.argv[1:4]
order = {}
for line in open(library):
    if line.startswith(".subckt "):
        words = line.split()
        order[words[1]] = words[2:]

text = open(netlist).read()
if re.search(r"^\s*assign\b", text, re.M):
    sys.exit("gate netlist still has assign statements")

def node(name):
    name = name.strip().lstrip("\\").strip()
    if name in ("1'b0", "1'h0"):
        return "vss"
    if name in ("1'b1", "1'h1"):
        return "vdd"
    return name.replace("[", "_").replace("]", "")

rails = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S)
lines = []
for kind, instance, body in cells:
    label = re.sub(r"\W", "", instance)
    pins = {pin: node(value) for pin, value in re.findall(r"\.(\w+)\(([^)]*)\)", body)}
    pins.update(rails)
    if kind not in order:
        sys.exit(kind + " is not in the kit netlist")
    nodes = [pins.get(pin) or "open_" + label + "_" + pin for pin in order[kind]]
    lines.append("x" + label + " " + " ".join(nodes) + " " + kind)

if len(lines) != text.count(" sky130_fd_sc_hd__") or not lines:
    sys.exit("cell count does not match the gate netlist")
ports = ["vdd", "vss", "clk", "rst_n"] + ["fine_%d" % i for i in range(16)]
ports += ["coarse_%d" % i for i in range(3)] + ["code_%d" % i for i in range(6)] + ["ovf", "unf"]
with open(output, "w") as handle:
    handle.write("* encoder on sky130_fd_sc_hd, %d cells\n" % len(lines))
    handle.write(".subckt encoder_gates " + " ".join(ports) + "\n")
    handle.write("\n".join(lines) + "\n.ends encoder_gates\n")
print("encoder_gates: %d cells" % len(lines))
endef
export GATES_TO_SPICE

$(LOGIC)/encoder_gates.spice: $(LOGIC)/encoder_gates.v
	python3 -c "$$GATES_TO_SPICE" $< $(CELL_SPICE) $@
