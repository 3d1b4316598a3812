#!/usr/bin/env python3
"""Coarse and fine path timing at full input slope"""
# python3 tools/coarse_timing.py measure            in a coarse_timing run folder ($SIGNOFF_DIR)
# python3 tools/coarse_timing.py table OUT RUN COMMIT FOLDER...
#
# measure reads the two records of benches/coarse_timing.sp. The ramp gives each latch input's
# static crossings in volts of the differential input; the sine, 0.48 V at 96.875 MHz from
# t = 0, gives the instants at which each latch input crosses zero. Each such instant is
# matched to the instant at which the ideal sine passes the same static crossing, in the
# direction that the crossing's sign of slope implies; their difference is that path's delay.
# Positions are counted from B's two static crossings, p = 16 and p = 48.
#
# The encoder's MSB synchronisation holds a coarse error of 8 LSB at A and B. The coarse error
# from timing is (mean fine delay - coarse delay) times the input slope at that crossing, in
# LSB: positive where the coarse latch decides on a later input than the fine latches do.
import csv
import glob
import math
import os
import sys

FREQUENCY = 96.875e6
AMPLITUDE = 0.48
NAMES = [f"fine{m}" for m in range(16)] + ["C", "B", "A"]
FULL_SLOPE = 12.0  # LSB/ns: fine crossings at least this steep give the fine path's delay


def read(path):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 3:
        sys.exit(f"coarse_timing: {path} holds no record")
    return [[float(x) for x in row] for row in rows[1:]]


def crossings(xs, ys):
    """Zero crossings of ys against xs, each with the sign of its slope"""
    found = []
    for i in range(len(xs) - 1):
        if ys[i] == 0 or ys[i] * ys[i + 1] < 0:
            if ys[i + 1] == ys[i]:
                continue
            x = xs[i] - ys[i] * (xs[i + 1] - xs[i]) / (ys[i + 1] - ys[i])
            found.append((x, 1 if ys[i + 1] > ys[i] else -1))
    return found


def sine_passes(level, start, stop):
    """Instants in [start, stop] at which the ideal sine passes level, with its direction"""
    omega = 2 * math.pi * FREQUENCY
    base = math.asin(level / AMPLITUDE)
    found = []
    period = 1 / FREQUENCY
    k = math.floor(start / period) - 1
    while k * period < stop + period:
        for phase, direction in ((base, 1), (math.pi - base, -1)):
            t = (phase + 2 * math.pi * k) / omega
            if start <= t <= stop:
                found.append((t, direction))
        k += 1
    return sorted(found)


def measure():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    ramp = read(os.path.join(folder, "coarse_timing_ramp.dat"))
    sine = read(os.path.join(folder, "coarse_timing_sine.dat"))
    level = [row[0] for row in ramp]
    static = {name: crossings(level, [row[1 + k] for row in ramp]) for k, name in enumerate(NAMES)}
    if len(static["B"]) != 2:
        sys.exit(f"coarse_timing: B has {len(static['B'])} static crossings, not 2")
    low, high = sorted(v for v, _ in static["B"])
    lsb = (high - low) / 32
    centre = (high + low) / 2
    times = [row[0] for row in sine]
    start, stop = 1 / FREQUENCY, times[-1] - 2.5e-9
    omega = 2 * math.pi * FREQUENCY

    delays = {}
    for k, name in enumerate(NAMES):
        out = crossings(times, [row[1 + k] for row in sine])
        found = []
        for volts, sign in static[name]:
            position = 32 + (volts - centre) / lsb
            # near the sine's peaks the input turns before the delayed latch input crosses
            if abs(volts) >= 0.9 * AMPLITUDE:
                continue
            for t_in, direction in sine_passes(volts, start, stop):
                later = [t for t, s in out if s == sign * direction and t_in - 0.3e-9 < t < t_in + 2.5e-9]
                if not later:
                    sys.exit(f"coarse_timing: {name} never crosses after the input passes p = {position:.1f}")
                slope = abs(AMPLITUDE * omega * math.cos(omega * t_in)) / lsb * 1e-9
                found.append((position, direction, (later[0] - t_in) * 1e12, slope))
        delays[name] = found

    fine = [delay for m in range(16) for _, _, delay, slope in delays[f"fine{m}"] if slope >= FULL_SLOPE]
    if not fine:
        sys.exit("coarse_timing: no fine crossing at full slope")
    fine_mean = sum(fine) / len(fine)
    print(f"coarse timing: LSB {lsb * 1e3:.3f} mV of differential input; fine delay {min(fine):.0f} to "
          f"{max(fine):.0f} ps over {len(fine)} crossings at {FULL_SLOPE:g} LSB/ns or more, mean {fine_mean:.0f} ps")
    rows = []
    for name in ("A", "B"):
        if not delays[name]:
            sys.exit(f"coarse_timing: the sine never passes a crossing of {name}")
        for position, direction, delay, slope in delays[name]:
            error = (fine_mean - delay) * 1e-3 * slope
            rows.append((name, position, direction, delay, error))
            print(f"coarse timing: {name} at p = {position:.1f}, input {'rising' if direction > 0 else 'falling'} at "
                  f"{slope:.1f} LSB/ns: delay {delay:.0f} ps, coarse error {error:+.2f} LSB")
    with open(os.path.join(folder, "coarse_timing.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["comparator", "position", "direction", "delay_ps", "error_lsb", "fine_mean_ps",
                         "fine_min_ps", "fine_max_ps"])
        for name, position, direction, delay, error in rows:
            writer.writerow([name, f"{position:.2f}", direction, f"{delay:.1f}", f"{error:.3f}", f"{fine_mean:.1f}",
                             f"{min(fine):.1f}", f"{max(fine):.1f}"])
    print(f"fine_delay_mean_ps = {fine_mean:.1f}")
    print(f"coarse_error_min_lsb = {min(r[4] for r in rows):.3f}")
    print(f"coarse_error_max_lsb = {max(r[4] for r in rows):.3f}")


def table(out, run, commit, folders):
    lines = ["# Coarse and fine path timing at full slope", "",
             f"This file is written by `make coarse-timing` (scripts/coarse_timing.sh and tools/coarse_timing.py)",
             f"from one `signoff sim corners/coarse_timing.toml coarse_timing` run at each process, supply and",
             f"temperature below, on commit {commit} ({run}). The fine core is its extracted layout; the other blocks",
             "are schematics. The input is the beat test's sine, 0.48 V at 96.875 MHz. Each delay runs from the",
             "instant at which the ideal sine passes a latch input's static crossing to the instant at which that",
             "latch input crosses zero; the fine delays are those of the fine crossings passed at 12 LSB/ns or",
             "more. The coarse error is the mean fine delay less the coarse delay, times the",
             "input slope there: positive where the coarse latch decides on a later input than the fine latches.",
             "The encoder's MSB synchronisation holds 8 LSB at A and B; C is not crossed by this tone.", "",
             "| Process | Supply | Temperature | Trim code | Fine delay, ps | A delay, ps | B delay, ps | "
             "Coarse error, LSB |",
             "|---|---|---|---|---|---|---|---|"]
    worst = []
    entries = []
    for folder in folders:
        paths = glob.glob(os.path.join(folder, "spec", "coarse_timing", "*", "coarse_timing.csv"))
        if len(paths) != 1:
            sys.exit(f"coarse_timing: {folder} holds {len(paths)} coarse_timing.csv files, not 1")
        where = os.path.basename(os.path.dirname(paths[0]))
        with open(paths[0]) as handle:
            records = list(csv.DictReader(handle))
        code = open(os.path.join(os.path.dirname(paths[0]), "trim_code")).read().strip()
        corner, temp, vdd = where.split("_temp_")[0], where.split("_temp_")[1].split("_vdd_")[0], where.split("_vdd_")[1]
        process = {"tt": "typical", "slow_cold": "slow, res and cap high", "fast_hot": "fast, res and cap low"}[corner]
        fine = records[0]
        delay = {name: [float(r["delay_ps"]) for r in records if r["comparator"] == name] for name in ("A", "B")}
        errors = [float(r["error_lsb"]) for r in records]
        worst += errors
        entries.append((corner, float(vdd), float(temp), f"| {process} | {float(vdd):.2f} V | {float(temp):g} C | {code} | "
                        f"{float(fine['fine_min_ps']):.0f} to {float(fine['fine_max_ps']):.0f}, mean "
                        f"{float(fine['fine_mean_ps']):.0f} | {min(delay['A']):.0f} to {max(delay['A']):.0f} | "
                        f"{min(delay['B']):.0f} to {max(delay['B']):.0f} | {min(errors):+.2f} to {max(errors):+.2f} |"))
    for _, _, _, line in sorted(entries):
        lines.append(line)
    lines += ["", f"Over these runs the coarse error from timing is {min(worst):+.2f} to {max(worst):+.2f} LSB."]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"coarse_timing: {len(entries)} runs written into {out}")


if len(sys.argv) >= 2 and sys.argv[1] == "measure":
    measure()
elif len(sys.argv) >= 5 and sys.argv[1] == "table":
    table(sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5:])
else:
    sys.exit("usage: coarse_timing.py measure | table OUT RUN COMMIT FOLDER...")
