#!/usr/bin/env python3
"""DC sweeps with known answers"""
# Writes latch-input sweeps (input volts, 16 fine and 3 coarse differential
# volts) of an ideal folding front end with chosen comparator offsets.
import math
import sys

LSB = 1.0 / 64


def sweep(path, scale=1.0, shifts=None, start=-0.56, stop=0.56, points=3585, cut=None, late_b=0.0):
    shifts = shifts or {}
    with open(path, "w") as handle:
        handle.write("vd " + " ".join(f"fine{m}" for m in range(16)) + " coarse0 coarse1 coarse2\n")
        for i in range(points):
            vd = start + (stop - start) * i / (points - 1)
            p = 32 + vd / (LSB * scale)
            fine = [0.1 * math.sin(math.pi * (p - m - shifts.get(m, 0.0)) / 16) for m in range(16)]
            coarse = [0.01 * p * (64 - p), 0.01 * (p - 16 - late_b) * (48 - p), 0.1 * (p - 32)]
            row = [vd] + fine + coarse
            if cut is not None and i == cut:
                row = row[:7]
            handle.write(" ".join(f"{v:.6e}" for v in row) + "\n")


def main():
    folder = sys.argv[1]
    sweep(f"{folder}/sweep_ideal.dat")
    sweep(f"{folder}/sweep_wide.dat", scale=1.02)
    sweep(f"{folder}/sweep_two_offsets.dat", shifts={5: 0.3, 10: -0.45})
    sweep(f"{folder}/sweep_two_offsets_swapped.dat", shifts={5: -0.45, 10: 0.3})
    sweep(f"{folder}/sweep_wide_code.dat", shifts={7: 1.2})
    sweep(f"{folder}/sweep_missing.dat", shifts={7: 2.5})
    sweep(f"{folder}/sweep_late_coarse.dat", late_b=9.0)
    sweep(f"{folder}/sweep_short.dat", start=-0.3, stop=0.3)
    sweep(f"{folder}/sweep_garbled.dat", cut=1000)
    # half-LSB rows, with code 7 narrower than a step and between two rows, or with the
    # crossings of latches 7 and 8 out of order
    sweep(f"{folder}/sweep_narrow_code.dat", shifts={7: 0.1, 8: -0.6}, start=-0.5625, stop=0.5625, points=145)
    sweep(f"{folder}/sweep_reversed_code.dat", shifts={7: 0.6, 8: -0.6}, start=-0.5625, stop=0.5625, points=145)
    print(f"make_sweeps: wrote eleven sweeps to {folder}")


if __name__ == "__main__":
    main()
