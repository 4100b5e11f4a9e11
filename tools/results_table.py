#!/usr/bin/env python3
"""README results table from a signoff run's spec folder.

Reads the configuration's rows (names and their about text), values.csv (every
value of every row) and table.md (each row's limit, worst value, where and
status, under its about text) and prints one markdown row a spec row: its name,
limit, the value or span at tt, the worst value and where.

    results_table.py signoff/doctia.toml build/signoff/doctia/spec
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    pass


def read_values(path):
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: header must hold row, where, value and unit")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path} line {number}: '{record['value']}' is not a number") from None
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not rows:
        raise TableError(f"{path}: no values")
    return rows


def read_summary(path):
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or "Worst" not in lines[0]:
        raise TableError(f"{path}: no table with a Worst column")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    summary = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: {len(cells)} cells for {len(header)} columns in '{line[:60]}'")
        summary.append(dict(zip(header, cells)))
    return summary


def read_rows(config):
    """Name of each spec row by its about text, over the configuration and its includes."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config}: no such file")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{config}: {error}") from None
    names = {}
    included = data.get("include", [])
    # includes name paths from the project's root, the configuration's folder's parent
    for path in [included] if isinstance(included, str) else included:
        found = [place for place in (config.parent.parent / path, config.parent / path) if place.is_file()]
        names.update(read_rows(found[0] if found else Path(path)))
    for row in data.get("spec", []):
        names[row["about"]] = row["name"]
    return names


def number_text(value):
    return f"{value:.4g}"


def table(config, spec):
    spec = Path(spec)
    names = read_rows(config)
    values = read_values(spec / "values.csv")
    summary = read_summary(spec / "table.md")
    lines = ["| row | limit | tt | worst | where | status |", "|---|---|---|---|---|---|"]
    for row in summary:
        if row["Row"] not in names:
            raise TableError(f"table.md's row '{row['Row'][:60]}' is not in {config}")
        name = names[row["Row"]]
        entries = values.get(name, [])
        worst, where, unit = row["Worst"], row["Where"], row["Unit"]
        if entries and not any(place == where for place, _, _ in entries) and where != "sigma":
            raise TableError(f"{name}: table.md's worst is at {where}, where values.csv has no value")
        typical = [value for place, value, _ in entries if place == "tt" or place.startswith("tt ")]
        if not typical:
            tt = ""
        elif len(typical) == 1:
            tt = number_text(typical[0])
        else:
            tt = f"{number_text(min(typical))} to {number_text(max(typical))}"
        lines.append(f"| {name} | {row['Limit']} {unit} | {tt} | {worst} | {where} | {row['Status']} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="README results table from a signoff run")
    parser.add_argument("config", help="the run's configuration, e.g. signoff/doctia.toml")
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/doctia/spec")
    args = parser.parse_args(argv)
    try:
        print(table(args.config, args.spec))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
