#!/usr/bin/env python3
"""Plot of the 16 fine latch inputs against input position"""
# Writes doc/plots/fine_latch_inputs.png from the transfer runs of a signoff
# sim or run folder: python3 tools/plot_latch_inputs.py SPEC_FOLDER [PNG]
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

runs = os.path.join(sys.argv[1], "transfer")
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/fine_latch_inputs.png"
corners = ["slow_cold", "tt", "fast_hot"]

# Draw one panel a corner, input position from the full scale the procedure measured
figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
for axis, corner in zip(axes, corners):
    folder = os.path.join(runs, corner)
    data = np.loadtxt(os.path.join(folder, "transfer.dat"), skiprows=1)
    scale = float(open(os.path.join(folder, "trim_full_scale")).read())
    position = 32 + data[:, 0] / (scale / 64)
    for m in range(16):
        axis.plot(position, data[:, 1 + m] * 1e3, lw=0.7)
    axis.set_title(f"{corner}, code picked at 27 C", fontsize=9)
    axis.set_ylabel("latch input (mV)", fontsize=8)
    axis.grid(alpha=0.3)
axes[-1].set_xlabel("input position p (LSB)", fontsize=8)
figure.tight_layout()
figure.savefig(target, dpi=80)

# Store with a 64-colour palette to keep the file small
from PIL import Image
Image.open(target).convert("RGB").quantize(colors=64).save(target, optimize=True)
print(f"plot_latch_inputs: wrote {target}")
