#!/usr/bin/env python3
"""Trim ramps with known full scale"""
# Writes the two windows of a tester ramp (input volts, 16 fine and 3 coarse
# differential volts) of an ideal folding front end, as the trim procedure
# script has ngspice write them.
import math
import sys

STEP = 1.0 / 128
WIDE = (-0.66, -0.38, 0.38, 0.66)


def rows(scale, start, stop, offset=0.0, step=STEP):
    count = int(round((stop - start) / step))
    for i in range(count + 1):
        vd = start + i * step
        p = 32 + (vd - offset) * 64 / scale
        fine = [0.1 * math.sin(math.pi * (p - m) / 16) for m in range(16)]
        coarse = [0.01 * p * (64 - p), 0.01 * (p - 16) * (48 - p), 0.1 * (p - 32)]
        yield [vd] + fine + coarse


def window(path, scale, start, stop, cut=None, offset=0.0):
    with open(path, "w") as handle:
        handle.write("vd " + " ".join(f"fine{m}" for m in range(16)) + " coarse0 coarse1 coarse2\n")
        for index, row in enumerate(rows(scale, start, stop, offset)):
            if index == cut:
                row = row[:7]
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def ramp(folder, name, scale, windows=WIDE, cut=None):
    window(f"{folder}/{name}_low.dat", scale, windows[0], windows[1], cut)
    window(f"{folder}/{name}_high.dat", scale, windows[2], windows[3])


def near(scale, half_width=0.04):
    """Windows around the edges of a ramp whose full scale is about known."""
    edge = 31 * scale / 64
    return (-edge - half_width, -edge + half_width, edge - half_width, edge + half_width)


def main():
    folder = sys.argv[1]
    for scale in (0.94, 1.06, 1.00, 0.80, 1.35):
        ramp(folder, f"ramp_{round(scale * 1000):04d}", scale)
    for scale in (0.997, 1.025, 0.985, 1.012):
        ramp(folder, f"near_{round(scale * 1000):04d}", scale, near(scale))
    ramp(folder, "short", 1.00, (-0.66, -0.38, 0.38, 0.45))
    ramp(folder, "late_start", 1.00, (-0.40, -0.30, 0.38, 0.66))
    ramp(folder, "gap", 0.76)
    ramp(folder, "garbled", 1.00, cut=12)
    window(f"{folder}/mid_centred.dat", 1.00, -0.02, 0.02)
    window(f"{folder}/mid_shifted.dat", 0.94, -0.02, 0.02, offset=0.003)
    window(f"{folder}/mid_missed.dat", 1.00, 0.005, 0.045)
    print(f"make_trim_ramps: wrote 13 ramps and 3 mid-scale windows to {folder}")


if __name__ == "__main__":
    main()
