#!/usr/bin/env python3
"""Latch offset files with known answers"""
import math
import sys

AMPLITUDE = 0.1


# offset that moves each rising crossing of an ideal fine latch input by shift LSB
def offset_for(shift):
    return AMPLITUDE * math.sin(math.pi * shift / 16)


def write(path, offsets, rows=None, tail=""):
    with open(path, "w") as handle:
        handle.write("latch offset_v\n")
        lines = [f"{m} {offsets.get(m, 0.0):.6e}" for m in range(19)]
        for line in lines if rows is None else rows(lines):
            handle.write(line + "\n")
        handle.write(tail)


def main():
    folder = sys.argv[1]
    write(f"{folder}/offsets_zero.dat", {})
    write(f"{folder}/offsets_mid.dat", {0: offset_for(0.3)})
    write(f"{folder}/offsets_order_a.dat", {0: offset_for(0.3), 1: offset_for(-0.2)})
    write(f"{folder}/offsets_order_b.dat", {0: offset_for(-0.2), 1: offset_for(0.3)})
    write(f"{folder}/offsets_short.dat", {}, rows=lambda lines: lines[:18])
    write(f"{folder}/offsets_long.dat", {}, tail="19 0.0\n")
    write(f"{folder}/offsets_word.dat", {}, rows=lambda lines: lines[:7] + ["7 out_of_range"] + lines[8:])
    write(f"{folder}/offsets_index.dat", {}, rows=lambda lines: lines[:3] + ["4 0.0", "3 0.0"] + lines[5:])
    write(f"{folder}/offsets_huge.dat", {2: 0.5})
    print(f"make_latch_offsets: wrote nine offset files to {folder}")


if __name__ == "__main__":
    main()
