#!/usr/bin/env python3
"""Gate netlist to kit subcircuit calls"""
# Pins follow each cell's .subckt line in the kit netlist, with the bodies tied to the rails.
import re, sys

netlist, library, output = sys.argv[1:4]
subckt = sys.argv[4] if len(sys.argv) > 4 else "encoder_gates"
order = {}
for line in open(library):
    if line.startswith(".subckt "):
        words = line.split()
        order[words[1]] = words[2:]

text = open(netlist).read()
if re.search(r"^\s*assign\b", text, re.M):
    sys.exit("gate netlist still has assign statements")

# Keep node names to letters, digits and underscores
# Escaped Verilog names such as \code[1]$_DFF_PN0_ would otherwise carry a $, which ngspice can read as a comment.
names = {}

def node(name):
    name = name.strip().lstrip("\\").strip()
    if name in ("1'b0", "1'h0"):
        return "vss"
    if name in ("1'b1", "1'h1"):
        return "vdd"
    spice = re.sub(r"\W", "_", name.replace("[", "_").replace("]", ""))
    if names.setdefault(spice, name) != name:
        sys.exit("nets " + names[spice] + " and " + name + " both become " + spice)
    return spice

# Tie the supply pins to the rails
# Tap, fill and decap cells have only these pins, and routed netlists may name them too.
rails = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S)
lines = []
labels = set()
for kind, instance, body in cells:
    label = re.sub(r"\W", "", instance)
    if label in labels:
        sys.exit("two instances become x" + label)
    labels.add(label)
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

# Check that every port reaches a cell
used = {word for line in lines for word in line.split()[1:-1]}
missing = [port for port in ports if port not in used]
if missing:
    sys.exit("ports reach no cell: " + " ".join(missing))

with open(output, "w") as handle:
    handle.write("* encoder on sky130_fd_sc_hd, %d cells\n" % len(lines))
    handle.write(".subckt " + subckt + " " + " ".join(ports) + "\n")
    handle.write("\n".join(lines) + "\n.ends " + subckt + "\n")
print("%s: %d cells" % (subckt, len(lines)))
