#!/usr/bin/env python3
"""Datasheet curves from one sign-off run"""
# Writes transfer_dnl_inl.png, beat_error.png, sndr_spectrum.png and full_scale_trim.png in doc/plots from the
# transfer, beat and sndr runs of a signoff run folder: python3 tools/plot_datasheet.py SPEC_FOLDER [PLOT_FOLDER]
import argparse
import math
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

CORNERS = ["tt", "slow_cold", "fast_hot"]
VDD = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RATE = 200e6
BEAT_FREQUENCY = 96.875e6
BEAT_PHASE = 2 * math.pi * BEAT_FREQUENCY * 11.35e-9
BEAT_SKIP = 4
FULL_SCALE_TARGET = 1.00
LIMITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "signoff", "safefold.limits.toml")


def stop(message):
    print(f"plot_datasheet: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not os.path.isfile(path):
        stop(f"missing {path}")
    return path


def printed(path, pattern, what, count=1):
    """Values of the first COUNT lines of a log that match PATTERN, as tuples of floats"""
    found = []
    with open(need(path)) as log:
        for line in log:
            match = re.match(pattern, line.strip())
            if match:
                found.append(tuple(float(value) for value in match.groups()))
    if len(found) < count:
        stop(f"{path} prints {len(found)} {what}, needs {count}")
    return found[:count]


def value(path, name):
    return printed(path, rf"^{name} = ([-0-9.]+)$", name)[0][0]


def limit(name):
    with open(need(LIMITS), "rb") as file:
        rows = tomllib.load(file)["spec"]
    for row in rows:
        if row["name"] == name:
            return row
    stop(f"no row {name} in {LIMITS}")


def save(figure, folder, name):
    target = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)

    # Store with a 64-colour palette to keep the file small
    Image.open(target).convert("RGB").quantize(colors=64).save(target, optimize=True)
    print(f"plot_datasheet: wrote {target} ({os.path.getsize(target) // 1024} kB)")


def transfer_plot(run, corners, plots):
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for corner in corners:
        folder = run("transfer", corner)
        data = np.loadtxt(need(os.path.join(folder, "transfer_codes.dat")), skiprows=1, ndmin=2)
        if data.shape[1] != 4 or len(data) != 62:
            stop(f"{folder}/transfer_codes.dat must hold codes 1 to 62 in 4 columns")
        code, dnl, inl = data[:, 0], data[:, 2], data[:, 3]

        # Check the file against the figures the bench printed
        log = os.path.join(folder, "command.log")
        worst_dnl = value(log, "dnl_lsb")
        worst_inl = value(log, "inl_lsb")
        if abs(np.abs(dnl).max() - worst_dnl) > 2e-4 or abs(np.abs(inl).max() - worst_inl) > 2e-4:
            stop(f"{folder}: transfer_codes.dat does not match dnl_lsb {worst_dnl} and inl_lsb {worst_inl}")
        print(f"plot_datasheet: transfer {corner}, DNL {worst_dnl:.3f} LSB, INL {worst_inl:.3f} LSB")

        style = dict(color=COLOURS[corner], lw=0.9, marker=".", ms=3)
        dnl_axis.plot(code, dnl, label=f"{corner}, transistors", **style)
        inl_axis.plot(code, inl, label=f"{corner}, transistors", **style)

    # Draw the specification's limits
    for axis, name, label in [(dnl_axis, "dnl", "DNL (LSB)"), (inl_axis, "inl", "INL (LSB)")]:
        bound = limit(name)["max"]
        axis.axhline(bound, color="grey", ls="--", lw=0.8)
        axis.axhline(-bound, color="grey", ls="--", lw=0.8)
        axis.text(62.5, bound, f"limit ±{bound:g} LSB", fontsize=7, color="grey", ha="right", va="bottom")
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    dnl_axis.set_title("transfer bench, DC transfer after trim", fontsize=9)
    dnl_axis.legend(fontsize=7, ncol=3, loc="lower center")
    inl_axis.set_xlabel("output code", fontsize=8)
    inl_axis.set_xlim(0, 63)
    save(figure, plots, "transfer_dnl_inl.png")


def beat_errors(path, vdd, gain, offset, delay):
    """Error of each sample of a wrdata record against the fitted ideal sample, in LSB"""
    rows = np.loadtxt(need(path), skiprows=1, ndmin=2)
    if rows.shape[1] != 9 or len(rows) <= BEAT_SKIP:
        stop(f"{path} must hold rows of time, code0..code5, ovf and unf")
    bits = rows[BEAT_SKIP:, 1:7] > vdd / 2
    code = bits @ (1 << np.arange(6))
    sample = np.arange(len(code))
    ideal = gain * np.sin(2 * math.pi * BEAT_FREQUENCY * (sample / RATE + delay) + BEAT_PHASE) + offset
    return sample, code + 0.5 - ideal


def beat_plot(run, corners, plots):
    figure, axes = plt.subplots(len(corners), 1, figsize=(7, 1.7 + 1.1 * len(corners)), sharex=True,
                                squeeze=False)
    bound = limit("beat_error")["max"]
    for axis, corner in zip(axes[:, 0], corners):
        folder = run("beat", corner)
        log = os.path.join(folder, "command.log")

        # Take the transistors' fit first, the model's second
        fits = printed(log, r"^beat_error: (\d+) samples, \d+ in the fit, gain ([-0-9.]+) LSB, "
                            r"offset ([-0-9.]+) LSB, delay ([-0-9.]+) ps", "beat_error fits", 2)
        peak_transistors = value(log, "peak_error_lsb")
        peak_model = value(log, "model_peak_error_lsb")

        reach = bound + 0.5
        for (count, gain, offset, delay), record, source, peak, style in [
                (fits[0], "beat.dat", "transistors", peak_transistors,
                 dict(color=COLOURS[corner], lw=0.4, marker="o", ms=2.5)),
                (fits[1], "model_beat.dat", "model", peak_model,
                 dict(color="black", ls="none", marker="x", ms=3, mew=0.6, alpha=0.7))]:
            sample, error = beat_errors(os.path.join(folder, record), VDD[corner], gain, offset, delay * 1e-12)

            # Check against the measure's own peak
            if len(sample) != count:
                stop(f"{folder}/{record} holds {len(sample)} samples, the log says {count:.0f}")
            if abs(np.abs(error).max() - peak) > 0.01:
                stop(f"{folder}/{record}: peak error {np.abs(error).max():.4f} LSB, the log says {peak:.4f}")
            print(f"plot_datasheet: beat {corner} {source}, peak {peak:.3f} LSB")
            axis.plot(sample, error, label=f"{corner}, {source} (peak {peak:.2f} LSB)", **style)
            reach = max(reach, np.abs(error).max())

        axis.axhline(bound, color="grey", ls=":", lw=0.8)
        axis.axhline(-bound, color="grey", ls=":", lw=0.8)
        axis.set_ylim(-reach, reach)
        axis.set_ylabel("error (LSB)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7, ncol=2, loc="upper right")
    axes[0, 0].set_title(f"beat bench, {BEAT_FREQUENCY / 1e6:g} MHz at 200 MS/s, "
                         f"error after gain, offset and delay fit (limit ±{bound:g} LSB dotted)", fontsize=9)
    axes[-1, 0].set_xlabel("sample (5 ns apart)", fontsize=8)
    save(figure, plots, "beat_error.png")


def sndr_plot(run, corners, plots):
    figure, axis = plt.subplots(figsize=(7, 4))
    bound = limit("sndr")["min"]
    shown = "tt" if "tt" in corners else corners[0]
    for corner in corners:
        folder = run("sndr", corner)
        sndr = value(os.path.join(folder, "command.log"), "sndr_db")
        print(f"plot_datasheet: sndr {corner}, {sndr:.2f} dB")
        if corner != shown:
            axis.plot([], [], " ", label=f"{corner}, model: SNDR {sndr:.1f} dB")
            continue

        # Draw one spectrum only, the others overlap it
        data = np.loadtxt(need(os.path.join(folder, "sndr_spectrum.dat")), skiprows=1, ndmin=2)
        if data.shape[1] != 3 or len(data) < 8:
            stop(f"{folder}/sndr_spectrum.dat must hold rows of bin, frequency_hz and power_dbfs")
        points = 2 * (len(data) - 1)

        # Leave out bin 0, which holds the mid-scale offset
        data = data[data[:, 0] > 0]
        axis.plot(data[:, 1] / 1e6, data[:, 2], color=COLOURS[corner], lw=0.6,
                  label=f"{corner}, model: SNDR {sndr:.1f} dB")

    axis.set_title(f"sndr bench, model output spectrum, coherent {points}-point record at 200 MS/s "
                   f"(limit {bound:g} dB)", fontsize=9)
    axis.set_xlabel("frequency (MHz)", fontsize=8)
    axis.set_ylabel("power (dBFS)", fontsize=8)
    axis.set_xlim(0, RATE / 2e6)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, loc="upper left")
    save(figure, plots, "sndr_spectrum.png")


def trim_plot(run, corners, plots):
    figure, axis = plt.subplots(figsize=(7, 4))
    band = limit("full_scale")
    low = FULL_SCALE_TARGET * (1 + band["min"] / 100)
    high = FULL_SCALE_TARGET * (1 + band["max"] / 100)
    axis.axhspan(low, high, color="grey", alpha=0.15, label=f"{band['min']:+g}% to {band['max']:+g}% limit")
    axis.axhline(FULL_SCALE_TARGET, color="grey", ls="--", lw=0.8, label=f"{FULL_SCALE_TARGET:.2f} V target")
    for corner in corners:
        folder = run("sndr", corner)
        ladder = np.loadtxt(need(os.path.join(folder, "model_trim", "ladder.dat")), skiprows=1, ndmin=2)
        if ladder.shape[1] != 26 or sorted(ladder[:, 0].astype(int)) != list(range(16)):
            stop(f"{folder}/model_trim/ladder.dat must hold codes 0 to 15 with 25 taps each")
        ladder = ladder[np.argsort(ladder[:, 0])]
        with open(need(os.path.join(folder, "model_trim", "input.dat"))) as file:
            match = re.search(r"^input_gain\s+(\S+)", file.read(), re.M)
        if not match:
            stop(f"{folder}/model_trim/input.dat holds no input_gain")
        with open(need(os.path.join(folder, "trim_code"))) as file:
            picked = int(file.read())
        if not 0 <= picked < 16:
            stop(f"{folder}/trim_code holds {picked}, not a code from 0 to 15")

        # Take full scale at the source from taps 4 and 20
        code = ladder[:, 0].astype(int)
        full_scale = 2 * (ladder[:, 21] - ladder[:, 5]) / float(match.group(1))
        print(f"plot_datasheet: trim {corner}, code {picked} gives {full_scale[picked]:.4f} V")
        axis.plot(code, full_scale, color=COLOURS[corner], lw=1.0, marker=".", ms=4,
                  label=f"{corner}, picked code {picked}: {full_scale[picked]:.3f} V")
        axis.plot(picked, full_scale[picked], "o", mfc="none", mec=COLOURS[corner], ms=9)

    axis.set_title("sndr bench, ladder block runs at 27 C and 1.8 V, code picked on the model (circled)",
                   fontsize=9)
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("full scale at the source (V pk-pk diff.)", fontsize=8)
    axis.set_xticks(range(16))
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, loc="best")
    save(figure, plots, "full_scale_trim.png")


PLOTS = {"transfer": transfer_plot, "beat": beat_plot, "sndr": sndr_plot, "trim": trim_plot}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run")
    parser.add_argument("spec", metavar="SPEC_FOLDER", help="e.g. build/signoff/safefold/spec")
    parser.add_argument("plots", metavar="PLOT_FOLDER", nargs="?", default="doc/plots")
    parser.add_argument("--sim", action="store_true",
                        help="SPEC_FOLDER is build/signoff, each bench under safefold.sim.BENCH/spec")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated, default %(default)s")
    parser.add_argument("--only", default=",".join(PLOTS), help="comma-separated, default %(default)s")
    options = parser.parse_args()

    corners = options.corners.split(",")
    unknown = [corner for corner in corners if corner not in VDD]
    if unknown:
        stop(f"unknown corner {', '.join(unknown)}, known are {', '.join(CORNERS)}")
    chosen = options.only.split(",")
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        stop(f"unknown plot {', '.join(unknown)}, known are {', '.join(PLOTS)}")
    if not os.path.isdir(options.spec):
        stop(f"no folder {options.spec}")
    os.makedirs(options.plots, exist_ok=True)

    # Find a bench's corner folder in a run or in its sim run
    def run(bench, corner):
        if options.sim:
            folder = os.path.join(options.spec, f"safefold.sim.{bench}", "spec", bench, corner)
        else:
            folder = os.path.join(options.spec, bench, corner)
        if not os.path.isdir(folder):
            stop(f"missing {folder} (the {bench} bench at {corner})")
        return folder

    for name in chosen:
        PLOTS[name](run, corners, options.plots)


if __name__ == "__main__":
    main()
