#!/usr/bin/env python3
"""Datasheet table from a sign-off run"""
# Rewrites the table between the two table markers of doc/datasheet.md from the rows of
# signoff/safefold.limits.toml and signoff/safefold.toml and the values.csv of one run:
# python3 tools/datasheet_table.py SPEC_FOLDER "RUN DESCRIPTION" [DATASHEET]
import csv
import os
import sys
import tomllib

START = "<!-- table start: written by tools/datasheet_table.py, do not edit by hand -->"
END = "<!-- table end -->"

# what each bench simulates
SOURCES = {
    "sndr": "model",
    "flow": "routed encoder",
    "encoder_bench": "RTL",
    "comparator_tb": "schematic",
    "comparator_coarse_tb": "schematic",
    "trim_supply": "schematic",
    "fine_core_dc": "extracted fine core",
    "folder_pole": "extracted fine core, schematic preamps",
    "fine_core_slew": "extracted fine core",
}
DEFAULT_SOURCE = "extracted fine core, other blocks schematic"
# rows that set the model against the transistors
ROW_SOURCES = {
    "model_agreement": "model against transistors",
    "model_full_scale": "model against transistors",
    "sndr_model_gap": "model against transistors",
}
# rows whose figures hold for nominal devices only, which the table says beside them
NOMINAL = {"dnl", "inl", "missing_codes", "monotonic"}


def rows_of(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def number(text):
    value = float(text)
    if value != 0 and (abs(value) < 0.01 or abs(value) >= 1e4):
        return f"{value:.3g}"
    return f"{value:.3f}".rstrip("0").rstrip(".")


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: datasheet_table.py SPEC_FOLDER RUN [DATASHEET]")
    spec, run = sys.argv[1], sys.argv[2]
    target = sys.argv[3] if len(sys.argv) > 3 else "doc/datasheet.md"
    values_path = os.path.join(spec, "values.csv")
    if not os.path.exists(values_path):
        sys.exit(f"datasheet_table: missing {values_path}")

    # collect every value of each row
    values = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))

    rows = rows_of("signoff/safefold.limits.toml") + rows_of("signoff/safefold.toml")
    lines = [f"Figures from {run}. Min, typ and max are over the corners and supplies at which the row runs; "
             "typ is the value at tt (27 C and 1.8 V where the row has supply points).", "",
             "| Parameter | Min | Typ | Max | Unit | Limit | Bench | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    missing = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        source = ROW_SOURCES.get(row["name"], SOURCES.get(bench, DEFAULT_SOURCE))
        about = row["about"].replace("|", "\\|")
        if row["name"] in NOMINAL:
            about += ", nominal devices"
        found = values.get(row["name"], [])
        limit = " to ".join(number(row[key]) for key in ("min", "max") if key in row)
        if "min" in row and "max" not in row:
            limit = "at least " + number(row["min"])
        elif "max" in row and "min" not in row:
            limit = "at most " + number(row["max"])
        if not found:
            missing.append(row["name"])
            lines.append(f"| {about} | | | | {row.get('unit', '')} | {limit or 'printed'} | {bench} | {source} | "
                         "not measured |")
            continue
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where.startswith("tt") and "vdd=1.62" not in where
                   and "vdd=1.98" not in where] or [value for where, value in found if where.startswith("tt")]
        low, high = min(numbers), max(numbers)
        met = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
                  for value in numbers)
        if row.get("stretch"):
            status = "stretch, met" if (met and limit) else ("stretch, missed" if limit else "printed")
        elif met:
            status = "met"
        elif row.get("out_of_reach"):
            status = "missed, out of reach after three attempts"
        else:
            status = "missed"
        lines.append(f"| {about} | {number(low)} | {number(typical[0]) if typical else ''} | "
                     f"{number(high)} | {row.get('unit', '')} | {limit or 'printed'} | {bench} | {source} | {status} |")
    if missing:
        print(f"datasheet_table: no value in the run for {', '.join(missing)}")

    # put the table between the markers
    text = open(target).read()
    if START not in text or END not in text:
        sys.exit(f"datasheet_table: {target} has no table markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    with open(target, "w") as handle:
        handle.write(head + START + "\n" + "\n".join(lines) + "\n" + END + tail)
    print(f"datasheet_table: {len(rows)} rows written into {target}")


main()
