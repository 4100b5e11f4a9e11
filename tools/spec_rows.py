#!/usr/bin/env python3
"""Spec rows of a configuration: their labels, and each point of a row that signoff leaves unmeasured.

A row judged under one level of steady light names it: ambient_input_noise (5 uA
of steady light). signoff writes no value of a row to values.csv once any of the row's runs gives
none, and prints the row as not measured. The runs that did give a figure are
still in their folders, spec/BENCH/CORNER_KEY_VALUE_..., keys in sorted order
(tt_acq_1.0_ambient_current_20u_low_range_0.0). For every corner and every
combination of the row's conditions this reads the figure from post.log, or the
reason that there is none from run.log and post.log.

    spec_rows.py signoff/doctia.toml build/signoff/doctia/spec ambient_acquisition_phase_margin
"""
import argparse
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
NO_OPERATING_POINT = "no operating point"
NO_CROSSING = "loop gain never falls through 0 dB"
# reason, and the log line that gives it
CAUSES = ((NO_OPERATING_POINT, "run.log", "operating point could not be simulated"),
          (NO_OPERATING_POINT, "run.log", "Transient op failed"),
          (NO_CROSSING, "post.log", "never falls through 1"))


class PointError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    conditions: dict      # key: value as the row's at gives it
    value: float | None
    cause: str | None     # why there is no value

    def where(self):
        return where_text(self.corner, self.conditions)


def where_text(corner, conditions):
    return " ".join([corner] + [f"{key}={value}" for key, value in conditions.items()])


def current_text(value):
    """'0.5u' as '0.5 uA'."""
    text = str(value)
    return f"{text[:-1]} uA" if text.endswith("u") else f"{text} A"


def label(row):
    """The row's name, with the steady light that it is judged under when that is one level."""
    light = {key.lower(): value for key, value in row.get("at", {}).items()}.get("ambient_current")
    if light is None or isinstance(light, list):
        return row["name"]
    return f"{row['name']} ({current_text(light)} of steady light)"


def same_value(wanted, found):
    try:
        return float(wanted) == float(found)
    except (TypeError, ValueError):
        return str(wanted).lower() == str(found).lower()


def combinations(row):
    """Every combination of the row's conditions, as {key: value}, keys sorted."""
    at = {key.lower(): value for key, value in row.get("at", {}).items()}
    keys = sorted(at)
    lists = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    return [dict(zip(keys, values)) for values in itertools.product(*lists)]


def folders(bench_dir, keys, corners):
    """{(corner, (value text, ...)): folder} of the folders named for exactly these keys."""
    pattern = re.compile(f"({'|'.join(map(re.escape, corners))})"
                         + "".join(rf"_{re.escape(key)}_([^_]+)" for key in keys))
    found = {}
    for path in sorted(bench_dir.iterdir()):
        match = pattern.fullmatch(path.name)
        if path.is_dir() and match:
            found[match.group(1), match.groups()[1:]] = path
    return found


def folder_of(found, corner, combination):
    hits = [path for (place, texts), path in found.items()
            if place == corner and all(same_value(want, text) for want, text in zip(combination.values(), texts))]
    if len(hits) > 1:
        raise PointError(f"{', '.join(path.name for path in hits)} are the same point")
    return hits[0] if hits else None


def read_figures(path):
    """The name = number lines that a bench script printed, as {name: value}."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise PointError(f"{path}: '{line.strip()}' is not a number") from None
            if not math.isfinite(value):
                raise PointError(f"{path}: '{line.strip()}' is not finite")
            figures[match.group(1)] = value
    return figures


def read_point(folder, figure):
    """The figure from post.log, or (None, cause) from the logs."""
    post = folder / "post.log"
    if post.is_file():
        value = read_figures(post).get(figure)
        if value is not None:
            return value, None
    for cause, log, text in CAUSES:
        path = folder / log
        if path.is_file() and text in path.read_text():
            return None, cause
    raise PointError(f"{folder}: no {figure} in post.log and no known cause in run.log or post.log")


def points(spec, row, corners):
    """Every point of the row, in corner and condition order; None when no folder of the row exists."""
    if "samples" in row:
        raise PointError(f"row {row['name']}: rows over mismatch samples are not read point by point")
    bench, _, figure = row["figure"].partition(".")
    bench_dir = Path(spec) / bench
    if not bench_dir.is_dir():
        return None
    corners = row.get("corners", corners)
    if not corners:
        raise PointError(f"row {row['name']}: no corners")
    wanted = combinations(row)
    found = folders(bench_dir, list(wanted[0]), corners)
    places = [(corner, combination, folder_of(found, corner, combination))
              for corner in corners for combination in wanted]
    missing = [where_text(corner, combination) for corner, combination, folder in places if folder is None]
    if len(missing) == len(places):
        return None
    if missing:
        raise PointError(f"{bench_dir}: no run folder at {', '.join(missing)}")
    return [Point(corner, combination, *read_point(folder, figure)) for corner, combination, folder in places]


def distance(row, value):
    """Margin of a value to the row's limits, negative where it misses."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, found):
    """The measured point nearest to or furthest past the row's limits, or None."""
    measured = [point for point in found if point.value is not None]
    return min(measured, key=lambda point: distance(row, point.value)) if measured else None


def missed(row, found):
    return any(point.value is not None and distance(row, point.value) < 0 for point in found)


def read_config(config):
    """Rows by name and corner names, over the configuration and its includes."""
    config = Path(config)
    if not config.is_file():
        raise PointError(f"{config}: no such file")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PointError(f"{config}: {error}") from None
    rows, corners = {}, []
    included = data.get("include", [])
    # includes name paths from the project's root, the configuration's folder's parent
    for path in [included] if isinstance(included, str) else included:
        found = [place for place in (config.parent.parent / path, config.parent / path) if place.is_file()]
        more_rows, more_corners = read_config(found[0] if found else Path(path))
        rows.update(more_rows)
        corners += more_corners
    rows.update({row["name"]: row for row in data.get("spec", [])})
    corners += [corner["name"] for corner in data.get("corner", [])]
    return rows, corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="each point of a spec row, read from its run folders")
    parser.add_argument("config")
    parser.add_argument("spec")
    parser.add_argument("row")
    args = parser.parse_args(argv)
    try:
        rows, corners = read_config(args.config)
        if args.row not in rows:
            raise PointError(f"{args.config}: no row {args.row}")
        found = points(args.spec, rows[args.row], corners)
        if found is None:
            raise PointError(f"{args.spec}: no run folder of row {args.row}")
    except PointError as error:
        print(f"spec_rows: {error}", file=sys.stderr)
        return 1
    for point in found:
        print(f"{point.where()}: {point.cause if point.value is None else f'{point.value:.4g}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
