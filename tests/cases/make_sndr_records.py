#!/usr/bin/env python3
"""SNDR records with known answers"""
import math
import sys

RATE = 200e6
VDD = 1.8
POINTS = 4096
CYCLES = 2015
SKIP = 2


def write(path, codes):
    with open(path, "w") as handle:
        handle.write("time code0 code1 code2 code3 code4 code5 ovf unf\n")
        for index, code in enumerate([0] * SKIP + codes):
            bits = [VDD * ((code >> b) & 1) for b in range(6)]
            handle.write(f"{index / RATE:.6e} " + " ".join(f"{v:.3f}" for v in bits)
                         + " 0.000 0.000\n")


def quantized_sine(amplitude, third=0.0, points=POINTS, cycles=CYCLES):
    """Ideal 6-bit quantizer on a sine of the given amplitude in LSB, plus a third harmonic."""
    codes = []
    for k in range(points):
        phase = 2 * math.pi * cycles * k / points
        position = 32 + amplitude * math.sin(phase) + third * math.sin(3 * phase)
        codes.append(min(63, max(0, math.floor(position))))
    return codes


def replace_row(source, target, row, text):
    lines = open(source).read().splitlines()
    lines[1 + SKIP + row] = text
    open(target, "w").write("\n".join(lines) + "\n")


def main():
    folder = sys.argv[1]

    # known answers
    write(f"{folder}/full.dat", quantized_sine(31.5))
    write(f"{folder}/half.dat", quantized_sine(15.75))
    # 28.6 LSB keeps the peaks off code edges, where an ideal quantizer's error
    # correlates with the harmonic and moves SNDR by up to 0.6 dB from the formula
    write(f"{folder}/third.dat", quantized_sine(28.6, third=3.0))
    write(f"{folder}/inverted.dat", [63 - code for code in quantized_sine(31.5)])

    # wrong lengths
    write(f"{folder}/short.dat", quantized_sine(31.5)[:4095])
    write(f"{folder}/long.dat", quantized_sine(31.5, points=4097))

    # garbled rows
    replace_row(f"{folder}/full.dat", f"{folder}/eight_fields.dat", 1000,
                "5.01e-06 1.800 0.000 1.800 0.000 1.800 0.000 0.000")
    replace_row(f"{folder}/full.dat", f"{folder}/ten_fields.dat", 1000,
                "5.01e-06 1.800 0.000 1.800 0.000 1.800 0.000 0.000 0.000 0.000")
    replace_row(f"{folder}/full.dat", f"{folder}/word.dat", 1000,
                "5.01e-06 1.800 0.000 high 0.000 1.800 0.000 0.000 0.000")
    replace_row(f"{folder}/full.dat", f"{folder}/last_word.dat", POINTS - 1,
                "2.049e-05 1.800 0.000 1.800 0.000 1.800 0.000 0.000 e")
    replace_row(f"{folder}/full.dat", f"{folder}/no_level.dat", 1000,
                "5.01e-06 1.800 0.000 5.000 0.000 1.800 0.000 0.000 0.000")
    open(f"{folder}/empty.dat", "w").close()
    print(f"make_sndr_records: wrote twelve records to {folder}")


if __name__ == "__main__":
    main()
