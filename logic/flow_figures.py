"""Figures of the routed range control logic, read from the flow's reports."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN_KEYS = (
    "unrouted_nets",
    "antenna_violations",
    "logic_cells",
    "physical_cells",
    "cell_area_um2",
    "core_area_um2",
)
COUNT_KEYS = ("unrouted_nets", "antenna_violations", "logic_cells", "physical_cells")

# OpenSTA reports a slack of 1e30 where no path is constrained
NO_PATH_SLACK = 1e29


class FigureError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{source}: '{text}' is not a finite number")
    return value


def count(text, source):
    if not re.fullmatch(r"\d+", text):
        raise FigureError(f"{source}: '{text}' is not a count")
    return int(text)


def read_slack(text, source):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*worst slack (max|min)\s+(\S+)\s*", line)
        if not match:
            continue
        side, value = match.groups()
        if side in found:
            raise FigureError(f"{source}: worst slack {side} is reported twice")
        found[side] = number(value, source)
    for side in ("max", "min"):
        if side not in found:
            raise FigureError(f"{source}: no worst slack {side}")
        if abs(found[side]) >= NO_PATH_SLACK:
            raise FigureError(f"{source}: worst slack {side} has no constrained path")
    return found["max"], found["min"]


def worst_slack(corners):
    """The least setup and the least hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FigureError("no corner was timed")
    setup = min(slack[0] for slack in corners.values())
    hold = min(slack[1] for slack in corners.values())
    return setup, hold


def count_drc(text):
    return sum(1 for line in text.splitlines() if line.lstrip().startswith("violation type:"))


def route_log_violations(text, source):
    """The violation count of the detailed router's last iteration."""
    if "Complete detail routing" not in text:
        raise FigureError(f"{source}: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\S+?)\.?$", text, re.MULTILINE)
    if not counts:
        raise FigureError(f"{source}: no violation count")
    return count(counts[-1], source)


def read_design(text, source):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in DESIGN_KEYS:
            raise FigureError(f"{source}: unexpected line '{line.strip()}'")
        key, value = fields
        found[key] = count(value, source) if key in COUNT_KEYS else number(value, source)
    missing = [key for key in DESIGN_KEYS if key not in found]
    if missing:
        raise FigureError(f"{source}: no {', '.join(missing)}")
    return found


def figures(figures_dir, drc_report, route_log):
    figures_dir = Path(figures_dir)
    slacks = {}
    for corner in CORNERS:
        path = figures_dir / f"{corner}_slack.rpt"
        slacks[corner] = read_slack(read_text(path), path)
    setup, hold = worst_slack(slacks)

    drc = count_drc(read_text(drc_report))
    logged = route_log_violations(read_text(route_log), route_log)
    if drc != logged:
        raise FigureError(
            f"{drc_report} lists {drc} violations, but the route log ends with {logged}"
        )

    path = figures_dir / "design.rpt"
    design = read_design(read_text(path), path)
    violations = drc + design["antenna_violations"] + design["unrouted_nets"]

    return [
        ("setup_slack_ns", f"{setup:.4f}"),
        ("hold_slack_ns", f"{hold:.4f}"),
        ("violations", str(violations)),
        ("drc_violations", str(drc)),
        ("antenna_violations", str(design["antenna_violations"])),
        ("unrouted_nets", str(design["unrouted_nets"])),
        ("area_um2", f"{design['cell_area_um2']:.1f}"),
        ("core_area_um2", f"{design['core_area_um2']:.1f}"),
        ("cells", str(design["logic_cells"])),
        ("cells_with_fill", str(design["logic_cells"] + design["physical_cells"])),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("figures_dir")
    parser.add_argument("drc_report")
    parser.add_argument("route_log")
    args = parser.parse_args(argv)
    try:
        lines = figures(args.figures_dir, args.drc_report, args.route_log)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
