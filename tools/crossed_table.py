#!/usr/bin/env python3
"""Crossed-corner table for doc/"""
import sys

source, target = sys.argv[1], sys.argv[2]
rows = []
with open(source) as handle:
    for line in handle:
        cells = [cell.strip() for cell in line.rstrip("\n").split("|")]
        bench, corner = cells[0], cells[1]
        if len(cells) < 11:
            rows.append((bench, corner, "", "", "", "", "the bench did not run"))
            continue
        about = cells[3]
        limit, worst, unit, status = cells[4], cells[5], cells[6], cells[10]
        rows.append((bench, corner, about, limit, worst, unit, status))

# Write the table
with open(target, "w") as out:
    out.write("# Crossed corners\n\n")
    out.write("This file is written by `make crossed-corners` (scripts/crossed_corners.sh and\n")
    out.write("tools/crossed_table.py) from one `signoff sim corners/crossed.toml BENCH --corner CORNER`\n")
    out.write("run of each block bench at each crossed corner. Figures are from the schematic.\n\n")
    out.write("| Bench | Corner | Row | Limit | Figure | Unit | Status |\n|---|---|---|---|---|---|---|\n")
    for bench, corner, about, limit, worst, unit, status in rows:
        out.write(f"| {bench} | {corner} | {about} | {limit} | {worst} | {unit} | {status} |\n")
print(f"crossed_table: {len(rows)} rows into {target}")
