#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts every gate finger as its own transistor, so the fine core comes out
with about 6,400 devices where the schematic has 300, and every bench slows down
by as much. Fingers of one model and length with the same gate, body and pair of
source/drain nets are merged into one device with w = the sum, nf = the finger
count and the junction areas and perimeters summed, which keeps the finger width
that selects the model bin and the mismatch of the whole gate area. Resistors and
every extracted capacitance pass through unchanged. Net names of the flattened
layout (xfa/tp0, xfa.tp0) become xfa_tp0, as in signoff's own extraction.

    merge_fingers.py EXTRACTED SCHEMATIC CELL OUTPUT
"""

import re
import sys

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
              "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"unreadable number {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def lines_of(path):
    joined = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line)
    return joined


def ports_of(schematic, cell):
    for line in lines_of(schematic):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SystemExit(f"merge_fingers: no .subckt {cell} in {schematic}")


def net(name):
    return re.sub(r"[./]", "_", name).replace("#", "")


def main():
    extracted, schematic, cell, output = sys.argv[1:5]
    ports = ports_of(schematic, cell)
    groups = {}
    order = []
    others = []
    capacitors = []
    nodes = set()

    # sort the devices
    for line in lines_of(extracted):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        kind = words[0][0].upper()
        if kind == "X" and len(words) > 5 and words[5] in MOS_MODELS:
            drain, gate, source, body = (net(word) for word in words[1:5])
            model = words[5]
            params = dict(word.split("=", 1) for word in words[6:])
            length = value(params["l"])
            width = value(params["w"])
            key = (model, length, width, gate, body, frozenset((drain, source)))
            if key not in groups:
                groups[key] = {"drain": drain, "source": source, "n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
            group = groups[key]
            flipped = drain != group["drain"]
            group["n"] += 1
            group["ad"] += value(params["as" if flipped else "ad"])
            group["as"] += value(params["ad" if flipped else "as"])
            group["pd"] += value(params["ps" if flipped else "pd"])
            group["ps"] += value(params["pd" if flipped else "ps"])
            nodes.update((drain, gate, source, body))
        elif kind == "C" and (len(words) == 4 or words[4] == "$"):
            # Magic lists the capacitors in an order that changes from run to run, which moves the
            # simulation's roundoff, so they are written in one order, each with its two nets sorted,
            # and without the comment that marks a floating net.
            capacitors.append(tuple(sorted((net(words[1]), net(words[2])))) + (words[3],))
            nodes.update((net(words[1]), net(words[2])))
        elif kind in "XCR":
            count = 4 if kind == "X" else 3
            renamed = [words[0]] + [net(word) for word in words[1:count]] + words[count:]
            nodes.update(renamed[1:count])
            others.append(" ".join(renamed))
        else:
            raise SystemExit(f"merge_fingers: unexpected line in {extracted}: {line}")

    missing = [port for port in ports if port not in nodes]
    if missing:
        raise SystemExit(f"merge_fingers: ports with no extracted net: {' '.join(missing)}")

    # write the merged netlist
    with open(output, "w") as handle:
        handle.write(f"* {cell}, extracted by Magic, parallel fingers merged by tools/merge_fingers.py\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        for index, key in enumerate(order):
            model, length, width, gate, body, _ = key
            group = groups[key]
            handle.write(f"XM{index} {group['drain']} {gate} {group['source']} {body} {model} "
                         f"w={width * group['n']:.6g} l={length:.6g} nf={group['n']} "
                         f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}\n")
        for line in others:
            handle.write(line + "\n")
        for index, (first, second, size) in enumerate(sorted(capacitors)):
            handle.write(f"C{index} {first} {second} {size}\n")
        handle.write(f".ends {cell}\n")
    fingers = sum(group["n"] for group in groups.values())
    print(f"merge_fingers: {fingers} fingers into {len(order)} devices, {len(capacitors)} capacitors and "
          f"{len(others)} other elements, to {output}")


if __name__ == "__main__":
    main()
