#!/usr/bin/env python3
"""Made-up sign-off run for the datasheet plots"""
import math
import os
import random
import sys

CORNERS = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}
RATE = 200e6
BEAT_FREQUENCY = 96.875e6
BEAT_PHASE = 2 * math.pi * BEAT_FREQUENCY * 11.35e-9
SKIP = 4
SAMPLES = 146


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def transfer(folder, generator):
    # Place edges with small random widths, end-point DNL and INL as the measure does
    edges = [0.0]
    for _ in range(63):
        edges.append(edges[-1] + 1.0 + generator.uniform(-0.3, 0.3))
    lsb = (edges[63] - edges[1]) / 62
    rows = []
    for k in range(1, 63):
        rows.append((k, edges[k] * 0.015, (edges[k + 1] - edges[k]) / lsb - 1, (edges[k] - edges[1]) / lsb - (k - 1)))
    text = "code edge_v dnl_lsb inl_lsb\n" + "".join(f"{k} {e:.6f} {d:.4f} {i:.4f}\n" for k, e, d, i in rows)
    write(f"{folder}/transfer_codes.dat", text)
    dnl = max(abs(round(row[2], 4)) for row in rows)
    inl = max(abs(round(row[3], 4)) for row in rows)
    write(f"{folder}/command.log", f"transfer: made up\ndnl_lsb = {dnl:.4f}\ninl_lsb = {inl:.4f}\n")


def beat_record(path, vdd, gain, offset, delay, slip):
    """Quantized sine with one sample a code off; returns the peak error in LSB"""
    lines = ["time code0 code1 code2 code3 code4 code5 ovf unf\n"]
    peak = 0.0
    for row in range(SKIP + SAMPLES):
        k = row - SKIP
        ideal = gain * math.sin(2 * math.pi * BEAT_FREQUENCY * (k / RATE + delay) + BEAT_PHASE) + offset
        code = min(63, max(0, math.floor(ideal) + (1 if k == slip else 0)))
        if k >= 0:
            peak = max(peak, abs(code + 0.5 - ideal))
        bits = [vdd * ((code >> b) & 1) for b in range(6)]
        lines.append(f"{row * 5e-9:.6e} " + " ".join(f"{v:.4f}" for v in bits) + " 0.0000 0.0000\n")
    write(path, "".join(lines))
    return peak


def beat(folder, vdd):
    log = []
    for record, gain, delay, slip, name in [("beat.dat", 30.2, -667.5e-12, 60, "peak_error_lsb"),
                                            ("model_beat.dat", 30.4, -650.0e-12, 90, "model_peak_error_lsb")]:
        peak = beat_record(f"{folder}/{record}", vdd, gain, 32.0, delay, slip)
        log.append(f"beat_error: {SAMPLES} samples, {SAMPLES} in the fit, gain {gain:.3f} LSB, offset 32.000 LSB, "
                   f"delay {delay * 1e12:.1f} ps, rms 0.300 LSB\n{name} = {peak:.4f}\n")
    write(f"{folder}/command.log", "".join(log))


def sndr(folder, generator, gain):
    # White floor with one tone
    rows = [f"{b} {b * RATE / 4096:.6e} {(-0.1 if b == 2015 else -75 + generator.gauss(0, 4)):.3f}\n"
            for b in range(2049)]
    write(f"{folder}/sndr_spectrum.dat", "bin frequency_hz power_dbfs\n" + "".join(rows))
    write(f"{folder}/command.log", f"sndr: made up\nsndr_db = {35 + generator.uniform(-1, 1):.2f}\n")

    # Ladder taps that widen with the code
    taps = []
    for code in range(16):
        step = 0.02 * (0.9 + 0.015 * code) * gain
        taps.append(f"{code} " + " ".join(f"{0.6 + step * tap:.6f}" for tap in range(25)) + "\n")
    write(f"{folder}/model_trim/ladder.dat", "code " + " ".join(f"r{t}" for t in range(25)) + "\n" + "".join(taps))
    write(f"{folder}/model_trim/input.dat", "name value\ninput_gain 0.64\n")
    write(f"{folder}/trim_code", "8\n")


def main():
    spec = sys.argv[1]
    generator = random.Random(11)
    for corner, vdd in CORNERS.items():
        transfer(f"{spec}/transfer/{corner}", generator)
        beat(f"{spec}/beat/{corner}", vdd)
        sndr(f"{spec}/sndr/{corner}", generator, vdd / 1.8)
    print(f"make_plot_cases: wrote {spec}")


if __name__ == "__main__":
    main()
