#!/usr/bin/env python3
"""README results table from a signoff run's spec folder.

Reads the configuration's rows (names and their about text), values.csv (every
value of every row) and table.md (each row's limit, worst value, where and
status, under its about text) and prints one markdown row a spec row: its name,
limit, the value or span at tt, the worst value and where. A row that signoff
left unmeasured is read point by point from its run folders (tools/spec_rows.py).

    results_table.py signoff/doctia.toml build/signoff/doctia/spec
"""
import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spec_rows  # noqa: E402
from spec_rows import PointError  # noqa: E402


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
    """Each spec row by its about text, over the configuration and its includes, and the corners."""
    try:
        rows, corners = spec_rows.read_config(config)
    except PointError as error:
        raise TableError(str(error)) from None
    return {row["about"]: row for row in rows.values()}, corners


def span_text(values):
    if not values:
        return ""
    if len(values) == 1:
        return number_text(values[0])
    return f"{number_text(min(values))} to {number_text(max(values))}"


def open_row(spec, row, corners, limit):
    """The cells of a row that signoff left unmeasured, from its run folders, or None without any."""
    try:
        points = spec_rows.points(spec, row, corners)
    except PointError as error:
        raise TableError(str(error)) from None
    worst = spec_rows.worst(row, points) if points else None
    if worst is None:
        return None
    tt = span_text([point.value for point in points if point.corner == "tt" and point.value is not None])
    blank = sum(point.value is None for point in points)
    status = "missed" if spec_rows.missed(row, points) else "open"
    if blank:
        status += f", no figure at {blank} of {len(points)} points"
    return f"| {spec_rows.label(row)} | {limit} | {tt} | {number_text(worst.value)} | {worst.where()} | {status} |"


def number_text(value):
    return f"{value:.4g}"


def table(config, spec):
    spec = Path(spec)
    rows, corners = read_rows(config)
    values = read_values(spec / "values.csv")
    summary = read_summary(spec / "table.md")
    lines = ["| row | limit | tt | worst | where | status |", "|---|---|---|---|---|---|"]
    for cells in summary:
        if cells["Row"] not in rows:
            raise TableError(f"table.md's row '{cells['Row'][:60]}' is not in {config}")
        row = rows[cells["Row"]]
        entries = values.get(row["name"], [])
        worst, where, unit = cells["Worst"], cells["Where"], cells["Unit"]
        limit = f"{cells['Limit']} {unit}"
        if cells["Status"] == "not measured" and not entries:
            line = open_row(spec, row, corners, limit)
            if line:
                lines.append(line)
                continue
        if entries and not any(place == where for place, _, _ in entries) and where != "sigma":
            raise TableError(f"{row['name']}: table.md's worst is at {where}, where values.csv has no value")
        tt = span_text([value for place, value, _ in entries if place == "tt" or place.startswith("tt ")])
        lines.append(f"| {spec_rows.label(row)} | {limit} | {tt} | {worst} | {where} | {cells['Status']} |")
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
