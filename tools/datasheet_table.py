#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_table.py  --  row table of the datasheet from a sign-off run
# ------------------------------------------------------------------------------
import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["typ_1p20V_27C", "slow_1p08V_0C", "slow_1p08V_70C", "fast_1p32V_70C"]
HEADINGS = ["typical 1.2 V 27 C", "slow 1.08 V 0 C", "slow 1.08 V 70 C", "fast 1.32 V 70 C"]

BEGIN = "<!-- rows: begin, written by tools/datasheet_table.py -->"
END = "<!-- rows: end -->"

# what each bench simulates
SOURCES = {
    "chain":       "transistors, extracted core, fingers merged",
    "chain_small": "transistors, extracted core, fingers merged",
    "noise":       "transistors, extracted core (.noise estimate)",
    "offset":      "transistors, extracted core, fingers merged",
    "power":       "transistors, extracted core, fingers merged",
    "powerdown":   "transistors, extracted core, fingers merged",
    "supply_order": "transistors, extracted core, fingers merged",
    "filter":      "transistors, schematic, ideal phases",
    "offset_post": "transistors, schematic",
    "stability":   "transistors, schematic",
    "startup":     "transistors, schematic",
    "model":       "model, from block runs",
    "sequencer":   "logic, Icarus",
    "flow":        "logic, routed standard cells",
}


class TableError(Exception):
    pass


def read_rows(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        rows.extend(config.get("spec", []))
    if not rows:
        raise TableError("no [[spec]] rows in " + ", ".join(str(p) for p in paths))
    return rows


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for record in reader:
            where = record["where"] or ""
            corner = where.split()[0] if where else ""
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: value {record['value']!r} of row {record['row']}")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def cell(figures):
    if not figures:
        return ""
    low, high = min(figures), max(figures)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return (", ".join(parts) + (" " + unit if unit else "")).strip()


def status(row, figures):
    every = [value for corner in figures.values() for value in corner]
    if not every:
        return "not measured"
    met = all(("min" not in row or value >= row["min"]) and
              ("max" not in row or value <= row["max"]) for value in every)
    if row.get("stretch"):
        return "met (stretch)" if met else "missed (stretch)"
    return "met" if met else "missed"


def table(rows, values):
    lines = ["| Row | Limit | " + " | ".join(HEADINGS) + " | Result | Source |",
             "|---|---|" + "---|" * len(HEADINGS) + "---|---|"]
    for row in rows:
        figures = values.get(row["name"], {})
        bench = row["figure"].split(".")[0]
        cells = [cell(figures.get(corner, [])) for corner in CORNERS]
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) +
                     f" | {status(row, figures)} | {SOURCES.get(bench, bench)} |")
    return "\n".join(lines)


def replace_between(text, body):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("the datasheet needs exactly one pair of row markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + body + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of every row at every corner")
    parser.add_argument("values", type=Path, help="values.csv of a signoff run")
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("--config", type=Path, action="append", required=True,
                        help="limits or configuration file with [[spec]] rows")
    args = parser.parse_args(argv)

    try:
        body = table(read_rows(args.config), read_values(args.values))
        args.datasheet.write_text(replace_between(args.datasheet.read_text(), body))
    except (OSError, TableError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
