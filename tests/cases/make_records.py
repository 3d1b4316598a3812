#!/usr/bin/env python3
"""Converter records with known answers"""
# Writes ngspice-style wrdata records (time, code0..code5, ovf, unf in volts)
# of an ideal converter with chosen faults, one file a case, into the folder given.
import math
import sys

RATE = 200e6
VDD = 1.8


def quantize(position):
    if position < 0:
        return 0, 0, 1
    if position >= 64:
        return 63, 1, 0
    return int(math.floor(position)), 0, 0


def write(path, rows):
    with open(path, "w") as handle:
        handle.write("time code0 code1 code2 code3 code4 code5 ovf unf\n")
        for index, (code, ovf, unf) in enumerate(rows):
            bits = [VDD * ((code >> b) & 1) for b in range(6)]
            handle.write(f"{index / RATE:.6e} " + " ".join(f"{v:.3f}" for v in bits)
                         + f" {VDD * ovf:.3f} {VDD * unf:.3f}\n")


def sine_record(samples, cycles, amplitude, gain=1.0, delay=0.0, bow=0.0, skip=2):
    """Ideal converter on amplitude * sin; amplitude 1 is full scale."""
    frequency = RATE * cycles / samples
    rows = [(0, 0, 0)] * skip
    for k in range(samples):
        x = math.sin(2 * math.pi * frequency * (k / RATE + delay))
        position = 32 + 32 * amplitude * gain * x
        # bow-shaped INL, bow LSB at mid-scale
        position += bow * (1 - ((position - 32) / 32) ** 2)
        rows.append(quantize(position))
    return rows


def main():
    folder = sys.argv[1]
    write(f"{folder}/ideal.dat", sine_record(128, 13, 1.10))
    write(f"{folder}/gain_plus2.dat", sine_record(128, 13, 1.10, gain=1.02))
    write(f"{folder}/gain_minus2.dat", sine_record(128, 13, 1.10, gain=0.98))
    write(f"{folder}/inl.dat", sine_record(128, 13, 1.10, bow=0.75))
    write(f"{folder}/delay.dat", sine_record(128, 13, 1.10, delay=400e-12))

    planted = sine_record(128, 13, 1.10)
    code, ovf, unf = planted[2 + 40]
    planted[2 + 40] = ((code + 32) % 64, ovf, unf)
    write(f"{folder}/planted.dat", planted)

    stuck = [(code, 1, unf) for code, ovf, unf in sine_record(128, 13, 1.10)]
    write(f"{folder}/stuck_ovf.dat", stuck)

    write(f"{folder}/in_range.dat", sine_record(128, 13, 0.95))

    garbled = open(f"{folder}/ideal.dat").read().splitlines()
    garbled[30] = "1.5e-7 1.8 0.0 x"
    open(f"{folder}/garbled.dat", "w").write("\n".join(garbled) + "\n")
    # beat records: 96.875 MHz at 96% of full scale, 144 samples (70 cycles)
    write(f"{folder}/beat_ideal.dat", sine_record(144, 69.75, 0.96))
    first = sine_record(144, 69.75, 0.96)
    code, ovf, unf = first[2 + 20]
    first[2 + 20] = (code + 1, ovf, unf)
    code, ovf, unf = first[2 + 90]
    first[2 + 90] = (code - 2, ovf, unf)
    write(f"{folder}/beat_two_errors.dat", first)
    second = sine_record(144, 69.75, 0.96)
    code, ovf, unf = second[2 + 20]
    second[2 + 20] = (code - 2, ovf, unf)
    code, ovf, unf = second[2 + 90]
    second[2 + 90] = (code + 1, ovf, unf)
    write(f"{folder}/beat_two_errors_swapped.dat", second)
    print(f"make_records: wrote thirteen records to {folder}")


if __name__ == "__main__":
    main()
