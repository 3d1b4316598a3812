#!/usr/bin/env python3
"""Crossed-corner table for doc/"""
import re
import sys

source, target, commit = sys.argv[1], sys.argv[2], sys.argv[3]
rows = []
with open(source) as handle:
    for line in handle:
        # table.md escapes the bars inside a row's text
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.rstrip("\n"))]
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
    out.write(f"run of each block bench at each crossed corner, on commit {commit}, and a 40-sample\n")
    out.write("untrimmed run at ss, -20 C, 1.62 V, res low. The fine core is its extracted layout; the\n")
    out.write("other blocks are schematics.\n\n")
    out.write("| Bench | Corner | Row | Limit | Figure | Unit | Status |\n|---|---|---|---|---|---|---|\n")
    for bench, corner, about, limit, worst, unit, status in rows:
        out.write(f"| {bench} | {corner} | {about} | {limit} | {worst} | {unit} | {status} |\n")
print(f"crossed_table: {len(rows)} rows into {target}")
