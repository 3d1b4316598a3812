#!/usr/bin/env python3
"""Static block runs of an ideal converter, for the model's trim tests"""
# Writes FOLDER/ladder.dat, input.dat, core.dat and core_code.dat of an ideal ladder
# (full scale SCALE at code 8, 25 fixed steps plus one for each code) and ideal folds, and
# prints the full scale of codes 8 and 12 from the folds' own first and last crossings:
# python3 tests/cases/make_model_blocks.py FOLDER SCALE
import math
import os
import sys

folder, scale = sys.argv[1], float(sys.argv[2])
os.makedirs(folder, exist_ok=True)


def folder_output(p, k, width):
    total = 0.0 if k == 0 else 1.0
    for i in range(7 if k == 0 else 6):
        total += (1.0 if i % 2 else -1.0) * math.tanh((p - (4 * k - 16 + 16 * i)) / width)
    return total


def signal(p, m, width=8.0):
    k, j = divmod(m, 4)
    here = folder_output(p, k, width)
    following = -folder_output(p, 0, width) if k == 3 else folder_output(p, k + 1, width)
    return 0.06 * ((4 - j) * here + j * following) / 4


# ladder taps of every code around a 1.0 V midpoint
with open(os.path.join(folder, "ladder.dat"), "w") as out:
    out.write("code r0 to r24\n")
    for code in range(16):
        lsb = scale * (25 + code) / 33 / 64
        out.write(f"{code} " + " ".join(f"{1.0 + (4 * i - 48) * lsb / 2:.7f}" for i in range(25)) + "\n")

with open(os.path.join(folder, "input.dat"), "w") as out:
    out.write("name value\ninput_gain 1.0\n")
with open(os.path.join(folder, "core_code.dat"), "w") as out:
    out.write("name value\ncode 8\n")

# fine core transfer on the taps of code 8, in half-LSB steps
lsb = scale / 64
with open(os.path.join(folder, "core.dat"), "w") as out:
    out.write("time input fine0 to fine15\n")
    for row in range(209):
        p = -20 + row / 2
        volts = (p - 32) * lsb
        out.write(f"{row * 20e-9:.6e} {volts:.7e} " + " ".join(f"{signal(p, m):.7e}" for m in range(16)) + "\n")


# crossing of tap m between low and high, by bisection
def crossing(m, low, high):
    for _ in range(60):
        middle = (low + high) / 2
        if (signal(middle, m) > 0) == (signal(low, m) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


# the first code edge is tap 1 crossing near p = 1, the last tap 15 near p = 63
span = crossing(15, 60, 66) - crossing(1, -2, 4)
for code in (8, 12):
    print(f"full_scale_code{code}_v = {span * scale * (25 + code) / 33 / 62:.6f}")
