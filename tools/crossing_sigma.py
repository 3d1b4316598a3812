#!/usr/bin/env python3
"""Crossing sigma of the fine core over mismatch samples"""
import math
import os
import re
import sys

runs, target, commit = sys.argv[1], sys.argv[2], sys.argv[3]
line = re.compile(r"^crossing at p (-?[0-9.e+-]+): (-?[0-9.e+-]+) LSB from the line")

# Read every sample's crossings against its own line
samples = []
for name in sorted(os.listdir(runs)):
    log = os.path.join(runs, name, "run.log")
    if "_sample_" not in name or not os.path.isfile(log):
        continue
    found = {}
    with open(log) as handle:
        for text in handle:
            match = line.match(text.strip())
            if match:
                found[round(float(match[1]))] = float(match[2])
    if not found:
        sys.exit(f"crossing_sigma: no crossings in {log}")
    samples.append(found)
if len(samples) < 2:
    sys.exit(f"crossing_sigma: {len(samples)} samples in {runs}")
positions = sorted(set.intersection(*(set(s) for s in samples)))


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


crossing = {p: sigma([s[p] for s in samples]) for p in positions}
steps = {p: sigma([s[p + 1] - s[p] for s in samples]) for p in positions if p + 1 in crossing and 0 <= p < 64}
lsb_mv = 15.625

# Write the table
with open(target, "w") as out:
    out.write("# Fine core crossings over mismatch\n\n")
    out.write("This file is written by `make folder-mismatch` (scripts/folder_mismatch.sh and\n")
    out.write("tools/crossing_sigma.py) from one `signoff sim signoff/safefold.toml fine_core_dc --corner slow_cold\n")
    out.write(f"--samples 40` run of commit {commit} on the extracted fine core, with ideal ladder taps. {len(samples)} samples\n")
    out.write("were read.\n")
    out.write("Each crossing is taken against its own sample's line through p = 16 to 48, so gain and offset are\n")
    out.write("removed. The line is extrapolated towards the ends, so the crossing sigma grows there; the sigma\n")
    out.write("of one code step is the figure that DNL follows.\n\n")
    worst = max(crossing.values())
    worst_step = max(steps.values())
    mean_step = math.sqrt(sum(v * v for v in steps.values()) / len(steps))
    out.write("| Figure | Value | Plan's budget |\n|---|---|---|\n")
    out.write(f"| Largest crossing sigma, p = -8 to 72 | {worst:.3f} LSB ({worst * lsb_mv:.2f} mV) | 6.4 mV (quads, tails, loads, ring) |\n")
    out.write(f"| Largest sigma of one code step, p = 0 to 64 | {worst_step:.3f} LSB | |\n")
    out.write(f"| RMS sigma of one code step, p = 0 to 64 | {mean_step:.3f} LSB | 0.27 LSB with the comparators |\n\n")
    out.write("| p | Crossing sigma (LSB) | Crossing sigma (mV) |\n|---|---|---|\n")
    for p in positions:
        out.write(f"| {p} | {crossing[p]:.3f} | {crossing[p] * lsb_mv:.2f} |\n")
print(f"crossing_sigma: {len(samples)} samples, largest crossing sigma {max(crossing.values()):.3f} LSB, into {target}")
