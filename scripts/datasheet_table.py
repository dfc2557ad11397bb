#!/usr/bin/env python3
"""Datasheet table of every row at each corner, from the values.csv of a signoff run."""
import argparse
import csv
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCES = {
    "model": "model",
    "agree": "model against extracted",
    "logic": "RTL in Icarus",
    "flow": "routed, OpenROAD",
    "stab2": "extracted second integrator",
    "zero": "extracted core, second integrator and bias, routed test logic as events",
}


class TableError(Exception):
    pass


def read_rows(*paths):
    """Rows of the locked limits and of the project's own, in their order, with their limit as text."""
    specs = []
    for path in paths:
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    if not specs:
        raise TableError(f"{', '.join(paths)}: no rows")
    rows = []
    for spec in specs:
        unit = spec.get("unit", "")
        if "min" in spec and "max" in spec:
            limit = f"{spec['min']} to {spec['max']} {unit}"
        elif "min" in spec:
            limit = f"≥ {spec['min']} {unit}"
        elif "max" in spec:
            limit = f"≤ {spec['max']} {unit}"
        else:
            limit = "reported"
        if spec.get("stretch") and limit != "reported":
            limit += " (stretch)"
        rows.append((spec["name"], spec["figure"], limit.strip(), spec.get("about", "")))
    return rows


def read_values(values_path):
    """Row name to {corner: value text}; a corner is the first word of the run's place.

    A row can hold several values at one corner: both ends of a spread (mean +- 3 sigma) or
    every window of a bench that prints one figure many times. Its cell is their range.
    """
    found = {}
    try:
        with open(values_path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{values_path}: not a signoff values file")
            for line in reader:
                if not line["row"] or not line["where"] or line["value"] is None:
                    raise TableError(f"{values_path}: incomplete line {line}")
                corner = line["where"].replace(",", " ").split()[0]
                found.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
    except FileNotFoundError:
        raise TableError(f"{values_path}: missing")
    except ValueError as error:
        raise TableError(f"{values_path}: {error}")
    values = {}
    for row, corners in found.items():
        values[row] = {}
        for corner, numbers in corners.items():
            low, high = f"{min(numbers):.4g}", f"{max(numbers):.4g}"
            values[row][corner] = low if low == high else f"{low} to {high}"
    return values


def table(rows, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |",
             "|---" * (len(CORNERS) + 3) + "|"]
    for name, figure, limit, about in rows:
        found = values.get(name, {})
        if not found:
            raise TableError(f"no value of row {name}")
        cells = [found.get(corner, "") for corner in CORNERS]
        source = SOURCES.get(figure.split(".")[0], "extracted core, second integrator and bias")
        about = about.replace("|", "\\|")
        lines.append(f"| {name}: {about} | {limit} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", default="signoff/dobex.limits.toml")
    parser.add_argument("--config", default="signoff/dobex.toml", help="the project's own rows")
    parser.add_argument("--rows", help="only these rows, comma-separated, from a run of their benches alone")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.limits, args.config)
        if args.rows:
            wanted = args.rows.split(",")
            unknown = set(wanted) - {row[0] for row in rows}
            if unknown:
                raise TableError(f"no such rows: {', '.join(sorted(unknown))}")
            rows = [row for row in rows if row[0] in wanted]
        sys.stdout.write(table(rows, read_values(args.values)))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
