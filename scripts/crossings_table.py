#!/usr/bin/env python3
"""Markdown table of a crossings run: each row's figure at each crossing corner against its limit.

Reads signoff's values.csv (row, where, value, unit, netlist) and the rows' limits from the
configuration's TOML files; prints the table that doc/crossings.md carries.
    python3 scripts/crossings_table.py build/crossings/spec/values.csv signoff/kapnor.limits.toml signoff/kapnor.toml
"""
import csv
import sys
import tomllib

CORNERS = ["x1_hot", "x1_cold", "x2", "x3_hot", "x3_cold"]


def limits(paths):
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def table(values_path, limit_paths):
    specs = limits(limit_paths)
    figures = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            if corner not in CORNERS:
                raise ValueError(f"{values_path}: corner {record['where']!r} is not a crossing")
            figures.setdefault(record["row"], {})[corner] = float(record["value"])
    if not figures:
        raise ValueError(f"{values_path}: no figures")
    lines = ["| row | limit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for name, by_corner in figures.items():
        spec = specs.get(name)
        if spec is None:
            raise ValueError(f"row {name} has no limit in {limit_paths}")
        unit = spec.get("unit", "")
        bounds = []
        if "min" in spec:
            bounds.append(f"at least {spec['min']:g} {unit}".strip())
        if "max" in spec:
            bounds.append(f"at most {spec['max']:g} {unit}".strip())
        typical = spec.get("corners") == ["tt"]
        cells = []
        for corner in CORNERS:
            if corner not in by_corner:
                raise ValueError(f"row {name} has no figure at {corner}")
            value = by_corner[corner]
            met = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
            verdict = "" if typical else (" met" if met else " **missed**")
            cells.append(f"{value:.4g}{verdict}")
        label = name + (" (typical only)" if typical else "")
        lines.append(f"| {label} | {', '.join(bounds)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: crossings_table.py VALUES.csv LIMITS.toml [MORE.toml ...]")
    try:
        print(table(sys.argv[1], sys.argv[2:]))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings_table: {error}")
