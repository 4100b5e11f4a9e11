#!/usr/bin/env python3
import argparse
import csv
import itertools
import json
import math
import re
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
sys.path.insert(0, str(ROOT / "tools"))
import spec_rows  # noqa: E402
from spec_rows import PointError  # noqa: E402

CONFIG = ROOT / "signoff" / "doctia.toml"
LOGIC = ROOT / "logic" / "gain_ctrl.sv"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RECORD_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CHAIN = "chain, four blocks extracted"
CLOCK_MHZ = 100

# capacitance sweep of make cdiode, at the corners of least bandwidth and least phase margin
SWEEP_CORNERS = ("ss_hot", "ff_cold")
SWEEP_PF = (1, 1.5, 2, 2.5, 3, 3.5, 4)
SWEEP_ROWS = {(0, "ac"): "bandwidth", (0, "loop"): "pretia_phase_margin",
              (1, "ac"): "low_range_bandwidth", (1, "loop"): "low_range_phase_margin"}
# supply ripple that keeps OUT within a tenth of the smallest echo
ECHO_A = 0.2e-6
ECHO_FRACTION = 0.1
RIPPLE_MHZ = (1, 3, 10, 30, 100)

SI_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


class DatasheetError(Exception):
    pass


class Found(dict):
    """Values read from one file; asking for one that the file lacks names the file."""

    def __init__(self, path, *args):
        super().__init__(*args)
        self.path = path

    def __missing__(self, name):
        raise DatasheetError(f"{self.path}: no {name}")


# reading

def read_rows(config=CONFIG):
    """Rows of the specification, then the project's own rows."""
    rows = {}
    for origin, path in (("specification", config.parent / "doctia.limits.toml"), ("project", config)):
        with open(path, "rb") as handle:
            rows[origin] = tomllib.load(handle).get("spec", [])
    return rows


def parse_where(text):
    """Corner, conditions and sample of a values.csv place, such as 'tt low_range=1 photocurrent=8u sample 3'.

    A statistic over samples, such as 'tt ambient_current=20u, sigma of 16 samples', gives that text as its sample."""
    text, comma, statistic = text.partition(", ")
    if comma:
        if not re.fullmatch(r"\w+ of \d+ samples", statistic):
            raise DatasheetError(f"'{text}, {statistic}': cannot read '{statistic}'")
        corner, conditions, sample = parse_where(text)
        if sample is not None:
            raise DatasheetError(f"'{text}, {statistic}': a statistic of one sample")
        return corner, conditions, statistic
    words = text.split()
    if not words or "=" in words[0] or words[0] == "sample":
        raise DatasheetError(f"'{text}' names no corner")
    corner, conditions, sample = words[0], {}, None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            number = next(rest, "")
            if not number.isdigit() or sample is not None:
                raise DatasheetError(f"'{text}' has no single sample number")
            sample = int(number)
        elif word.count("=") == 1 and all(word.split("=")):
            name, value = word.split("=")
            conditions[name] = value
        else:
            raise DatasheetError(f"'{text}': cannot read '{word}'")
    return corner, conditions, sample


def same_condition(wanted, found):
    if isinstance(wanted, list):
        return any(same_condition(one, found) for one in wanted)
    return spec_rows.same_value(wanted, found)


def conditions_match(row, conditions):
    at = {name.lower(): value for name, value in row.get("at", {}).items()}
    return at.keys() == conditions.keys() and all(same_condition(at[name], conditions[name]) for name in at)


def read_values(path):
    if not path.exists():
        raise DatasheetError(f"{path}: no such file, run the signoff first")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: row {record} has no number") from None
            values.setdefault(record["row"], {})[record["where"]] = value
    if not values:
        raise DatasheetError(f"{path}: no rows")
    return values


def read_figures(path):
    """The name = number lines that a bench script printed."""
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    try:
        figures = Found(path, spec_rows.read_figures(path))
    except PointError as error:
        raise DatasheetError(str(error)) from None
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def bench_figures(runs, bench, where, log):
    return read_figures(runs / bench / where / log)


def read_csv(path):
    if not path.exists():
        raise DatasheetError(f"{path}: no such file, run make records first")
    with open(path, newline="") as handle:
        table = [Found(path, record) for record in csv.DictReader(handle)]
    if not table:
        raise DatasheetError(f"{path}: empty")
    return table


# formatting

def number(value, digits=3):
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - magnitude)
    return f"{value:.{decimals}f}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule, ""])


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, found):
    return min(found.items(), key=lambda item: spec_rows.distance(row, item[1]))


# sections

SOURCES = {"model": "model fit", "logic": "logic RTL", "flow": "routed logic", "range_change": "chain and RTL"}


def row_group(row):
    """low, logic or high: the range that a row judges, or the control logic."""
    low = row.get("at", {}).get("low_range")
    if row["name"].startswith("low_range_") or (low is not None and not isinstance(low, list) and same_condition(low, 1)):
        return "low"
    if row["figure"].partition(".")[0] in ("logic", "flow", "range_change"):
        return "logic"
    return "high"


def read_pending(path=ROOT / "signoff" / "pending", config="doctia"):
    """Names of the configuration's spec rows that signoff/pending lists as open."""
    if not Path(path).exists():
        raise DatasheetError(f"{path}: no such file")
    prefix = f"{config}:spec:"
    return {line.split()[0][len(prefix):] for line in Path(path).read_text().splitlines()
            if line.startswith(prefix)}


def kind_text(row):
    return row.get("origin", "specification") + (", stretch" if row.get("stretch") else "")


def read_open(points_of, row):
    """Each point of a pending row without values, or None when the row has no run folder."""
    if points_of is None:
        return None
    try:
        return points_of(row)
    except PointError as error:
        raise DatasheetError(str(error)) from None


def open_line(row, points):
    """Table cells of a pending row that signoff left unmeasured, from its points."""
    source = SOURCES.get(row["figure"].partition(".")[0], "chain")
    if points is None:
        return [spec_rows.label(row), kind_text(row), limit_text(row), "", "not measured", source,
                "open, signoff/pending"]
    worst_point = spec_rows.worst(row, points)
    if worst_point is None:
        return [spec_rows.label(row), kind_text(row), limit_text(row), "", "no figure at any point", source,
                "open, signoff/pending"]
    typical = [point.value for point in points if point.corner == "tt" and point.value is not None]
    status = "missed" if spec_rows.missed(row, points) else "open"
    return [spec_rows.label(row), kind_text(row), limit_text(row), number(statistics.median(typical)) if typical else "",
            f"{number(worst_point.value)} ({worst_point.corner})", source, f"{status}, signoff/pending"]


def rows_section(rows, values, pending=frozenset(), points_of=None):
    lines = []
    for row in rows:
        found = values.get(row["name"])
        if not found and row["name"] in pending:
            lines.append(open_line(row, read_open(points_of, row)))
            continue
        if not found:
            raise DatasheetError(f"row {row['name']} has no value in the run")
        places = {}
        for where in found:
            corner, conditions, sample = parse_where(where)
            if not conditions_match(row, conditions):
                raise DatasheetError(f"row {row['name']} has a value at '{where}', "
                                     f"which does not carry its conditions {row.get('at', {})}")
            places[where] = (corner, sample)

        plain = [value for where, value in found.items() if places[where] == ("tt", None)]
        sampled = [value for where, value in found.items() if places[where][0] == "tt"]
        typical = statistics.median(plain or sampled) if sampled else None
        where, value = worst(row, found)
        corner, sample = places[where]
        shown = corner if sample is None else f"{corner}, {sample}" if isinstance(sample, str) else f"{corner} sample {sample}"
        status = "met" if all(meets(row, v) for v in found.values()) else "missed"
        source = SOURCES.get(row["figure"].partition(".")[0], "chain")
        lines.append([spec_rows.label(row), kind_text(row), limit_text(row), "" if typical is None else number(typical),
                      f"{number(value)} ({shown})", source, status])
    return table(["row", "kind", "limit", "typical", "worst (where)", "from", "status"], lines)


CONDITION_WORDS = {"low_range": lambda value: "low range" if same_condition(value, 1) else "high range",
                   "ambient_current": lambda value: f"{spec_rows.current_text(value)} of steady light",
                   "acq": lambda value: "ACQ high" if same_condition(value, 1) else "ACQ low",
                   "photocurrent": lambda value: f"a {spec_rows.current_text(value)} pulse"}


def conditions_text(conditions):
    return ", ".join(CONDITION_WORDS.get(key, lambda value: f"{key} = {value}")(value)
                     for key, value in conditions.items())


def count_text(counts, totals):
    return " and ".join(f"{corner} ({count} of {totals[corner]})" for corner, count in counts.items())


def open_note(row, points, run):
    """What a pending row's points give, in words and a table of every point."""
    worst_point = spec_rows.worst(row, points)
    if worst_point is None:
        return ""
    at = {key.lower(): value for key, value in row.get("at", {}).items()}
    fixed = {key: value for key, value in points[0].conditions.items() if not isinstance(at[key], list)}
    varied = [key for key in points[0].conditions if key not in fixed]
    unit = row.get("unit", "")
    status = "missed" if spec_rows.missed(row, points) else "open"
    totals, causes = {}, {}
    for point in points:
        totals[point.corner] = totals.get(point.corner, 0) + 1
        if point.value is None:
            counts = causes.setdefault(point.cause, {})
            counts[point.corner] = counts.get(point.corner, 0) + 1
    where = ", ".join(filter(None, [worst_point.corner, conditions_text({key: worst_point.conditions[key]
                                                                         for key in varied})]))
    text = (f"{row['name']} is {status} and stays in signoff/pending. Its worst figure is "
            f"{number(worst_point.value)} {unit} at {where}, against {limit_text(row)}.")
    if causes:
        blank = sum(sum(counts.values()) for counts in causes.values())
        text += (f" {blank} of its {len(points)} points give no figure: "
                 + "; ".join(f"{cause} at {count_text(counts, totals)}" for cause, counts in causes.items()) + ".")
    text += f" Each point of run {run}" + (f", with {conditions_text(fixed)}" if fixed else "") + ":"
    lines = [[point.corner, conditions_text({key: point.conditions[key] for key in varied}),
              point.cause if point.value is None else f"{number(point.value)} {unit}".strip()] for point in points]
    return textwrap.fill(text, 82) + "\n\n" + table(["corner", "conditions", "figure"], lines)


def grouped_rows(rows, values, pending=frozenset(), points_of=None, run=""):
    """Each group's table, and after it a note on each pending row that signoff left unmeasured."""
    tagged = [dict(row, origin=origin) for origin in ("specification", "project") for row in rows[origin]]
    opened = {row["name"]: read_open(points_of, row) for row in tagged
              if row["name"] in pending and not values.get(row["name"])}
    groups = {}
    for group in ("high", "low", "logic"):
        members = [row for row in tagged if row_group(row) == group]
        notes = [open_note(row, opened[row["name"]], run) for row in members if opened.get(row["name"])]
        groups[group] = (rows_section(members, values, pending, lambda row: opened[row["name"]])
                         + "".join(f"\n{note}" for note in notes if note))
    return groups


MODEL_LOW = [("low_range_pre_gain_kohm", "pre-TIA gain (kOhm)"), ("low_range_pre_pair_mhz", "pre-TIA pole pair (MHz)"),
             ("low_range_pre_q", "pre-TIA pair Q"), ("low_range_pre_inner_mhz", "pre-TIA inner pole (MHz)"),
             ("low_range_lag_zero_mhz", "feedback zero (MHz)"), ("low_range_lag_pole_mhz", "feedback pole (MHz)"),
             ("low_range_network_feedthrough_ff", "feedthrough across the network (fF)"),
             ("low_range_tiao_min_v", "TIAO floor, static (V)"), ("low_range_noise_parthz", "input noise (pA/rtHz)"),
             ("low_range_bw_transistor_mhz", "chain bandwidth, transistors (MHz)"),
             ("low_range_bw_model_mhz", "chain bandwidth, model (MHz)"),
             ("low_range_bw_error_pct", "bandwidth error (%)")]


def parameter_table(fitted, names):
    lines = []
    for name, label in names:
        missing = [corner for corner in CORNERS if name not in fitted[corner]]
        if missing:
            raise DatasheetError(f"model figure {name} is missing at {', '.join(missing)}")
        scale = 1e3 if label.endswith("(mV)") else 1
        lines.append([label] + [number(scale * fitted[corner][name]) for corner in CORNERS])
    return table(["parameter"] + list(CORNERS), lines)


def model_section(runs):
    names = [("pre_gain_kohm", "pre-TIA gain (kOhm)"), ("pre_pair_mhz", "pre-TIA pole pair (MHz)"),
             ("pre_q", "pre-TIA pair Q"), ("pre_inner_mhz", "pre-TIA inner pole (MHz)"),
             ("lag_zero_mhz", "feedback zero (MHz)"), ("lag_pole_mhz", "feedback pole (MHz)"),
             ("post_dc_gain", "post-amplifier DC gain"), ("shelf_zero_khz", "CBP shelf zero (kHz)"),
             ("shelf_pole_khz", "CBP shelf pole (kHz)"), ("post_pole_mhz", "post-amplifier pole (MHz)"),
             ("post_pair_mhz", "post-amplifier pole pair (MHz)"), ("post_q", "post-amplifier pair Q"),
             ("network_feedthrough_ff", "feedthrough across the network (fF)"),
             ("tiao_min_v", "TIAO floor, static (V)"), ("out_min_v", "OUT floor after a fast input step (mV)"),
             ("out_max_v", "OUT ceiling, static (V)"), ("noise_parthz", "input noise (pA/rtHz)"),
             ("bw_transistor_mhz", "chain bandwidth, transistors (MHz)"),
             ("bw_model_mhz", "chain bandwidth, model (MHz)"), ("bw_error_pct", "bandwidth error (%)")]
    fitted = {corner: bench_figures(runs, "model", corner, "command.log") for corner in CORNERS}
    return parameter_table(fitted, names), parameter_table(fitted, MODEL_LOW)


def rest_section(runs):
    lines = []
    for corner in CORNERS:
        figures = bench_figures(runs, "pulse", corner, "post.log")
        lines.append([corner, number(figures["baseline"]), number(figures["vq_v"]), number(figures["offset_mv"])])
    samples = sorted(path.name for path in (runs / "pulse").glob("tt_sample_*"))
    if not samples:
        raise DatasheetError(f"{runs / 'pulse'}: no mismatch samples")
    baselines = [bench_figures(runs, "pulse", name, "post.log")["baseline"] for name in samples]
    spread = (len(baselines), min(baselines), max(baselines), statistics.stdev(baselines))
    return table(["corner", "OUT at rest (V)", "TIAO at rest (V)", "offset (mV)"], lines), spread


def supply_curve(path):
    """Frequency (Hz) and v(out)/v(vdd) as the psr bench wrote them."""
    if not path.exists():
        raise DatasheetError(f"{path}: no such file, run the signoff first")
    try:
        table = measure.read_table(path, measure.COLUMNS["psr"], measure.HEADERS["psr"])
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def allowed_ripple(frequency, gain, zt_kohm):
    """VDD ripple (mV peak) that moves OUT by a tenth of a 0.2 uA echo, at RIPPLE_MHZ and at its least in the band."""
    out_mv = 1e6 * ECHO_FRACTION * ECHO_A * zt_kohm
    log_f = measure.log_frequency(frequency)
    gain_db = measure.level_db(gain)
    points = [out_mv / 10 ** (measure.value_at(log_f, gain_db, math.log10(1e6 * mhz)) / 20) for mhz in RIPPLE_MHZ]
    peak_db, peak_hz = measure.band_peak(frequency, gain, measure.SUPPLY_BAND_HZ)
    return points, (out_mv / 10 ** (peak_db / 20), peak_hz / 1e6)


def least_ripple(found):
    """Corner, ripple (mV) and frequency (MHz) of the least allowed ripple, from {corner: (ripple, MHz)}."""
    corner = min(found, key=lambda name: found[name][0])
    return corner, *found[corner]


def ripple_section(runs):
    lines, least = [], {}
    for corner in CORNERS:
        log = runs / "ac" / corner / "post.log"
        zt_kohm = read_figures(log)["zt_kohm"]
        if zt_kohm <= 0:
            raise DatasheetError(f"{log}: zt_kohm = {zt_kohm:g} is no transimpedance")

        path = runs / "psr" / corner / "psr.dat"
        frequency, gain = supply_curve(path)
        try:
            points, least[corner] = allowed_ripple(frequency, gain, zt_kohm)
        except MeasureError as error:
            raise DatasheetError(f"{path}: {error}") from None
        lines.append([corner, number(zt_kohm)] + [number(value) for value in points])

    header = ["corner", "Zt (kOhm)"] + [f"{mhz} MHz (mV)" for mhz in RIPPLE_MHZ]
    return table(header, lines), least_ripple(least)


def supply_section(runs):
    lines = []
    for corner in CORNERS:
        figures = bench_figures(runs, "psr", corner, "post.log")
        lines.append([corner, number(figures["peak_gain_db"]), number(figures["peak_freq_mhz"]),
                      number(figures["cathode_gain_db"]), number(figures["step_excursion_mv"])])
    return table(["corner", "VDD to OUT peak (dB)", "at (MHz)", "cathode to OUT peak (dB)",
                  "10 mV step at OUT (mV)"], lines)


def range_change_section(runs):
    columns = [("amplitude_high_mv", "2 uA high (mV)"), ("amplitude_low_mv", "8 uA low (mV)"),
               ("range_ratio", "gain ratio"), ("settle_low_us", "settle, to low (ns)"),
               ("settle_high_us", "settle, to high (ns)"), ("ready_low_us", "READY, to low (us)"),
               ("ready_high_us", "READY, to high (us)"), ("ready_margin_us", "READY margin (us)"),
               ("kick_low_mv", "kick, to low (mV)"), ("kick_high_mv", "kick, to high (mV)")]
    lines = []
    for corner in CORNERS:
        path = runs / "range_change" / corner / "post.log"
        figures = need(read_figures(path), [name for name, _ in columns], path)
        lines.append([corner] + [number(1e3 * figures[name] if label.endswith("(ns)") else figures[name])
                                 for name, label in columns])
    return table(["corner"] + [label for _, label in columns], lines)


def only_folder(runs, bench):
    """The one run folder of a bench that runs once, whatever it is named."""
    folder = runs / bench
    found = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if len(found) != 1:
        raise DatasheetError(f"{folder}: expected one run folder, found {len(found)}")
    return found[0]


FLOW_FIGURES = [("setup_slack_ns", "worst setup slack, slow and fast corners (ns)"),
                ("hold_slack_ns", "worst hold slack, slow and fast corners (ns)"),
                ("drc_violations", "routing DRC violations"), ("antenna_violations", "antenna violations"),
                ("unrouted_nets", "unrouted nets"), ("violations", "violations in all"),
                ("area_um2", "standard cell area (um2)"), ("core_area_um2", "core area (um2)"),
                ("cells", "cells"), ("cells_with_fill", "cells with fillers")]


def flow_section(runs):
    path = only_folder(runs, "flow") / "command.log"
    figures = need(read_figures(path), [name for name, _ in FLOW_FIGURES], path)
    lines = [[label, flow_value(name, figures[name])] for name, label in FLOW_FIGURES]
    return table(["figure", "value"], lines), figures


def flow_value(name, value):
    if name.endswith("_ns"):
        return number(value)
    if name.endswith("_um2"):
        return f"{value:.1f}"
    return f"{value:.0f}"


def logic_bench(runs):
    path = only_folder(runs, "logic") / "command.log"
    return need(read_figures(path), ["failures", "reset_unknowns"], path)


def read_parameters(path, names):
    """Integer parameters of a SystemVerilog module, with the comments taken out."""
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    found = {}
    for name in names:
        values = re.findall(rf"\bparameter\s+(?:int\s+(?:unsigned\s+)?)?{name}\s*=\s*([0-9_]+)\s*[,;)]", text)
        if len(values) != 1:
            raise DatasheetError(f"{path}: expected one integer parameter {name}, found {len(values)}")
        found[name] = int(values[0].replace("_", ""))
    return found


def cycles_text(cycles):
    return f"{cycles} cycles ({cycles / CLOCK_MHZ:g} us at {CLOCK_MHZ} MHz)"


def spice_value(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg]?)", text.strip().lower())
    if not match:
        raise DatasheetError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SI_PREFIX[match.group(2)]


def sweep_points(sweep, bench):
    """(corner, low_range, pF) to run folder, from names such as ss_hot_cdiode_1.5p_low_range_0.0."""
    folder = sweep / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder, run make cdiode first")
    points = {}
    pattern = re.compile(rf"({'|'.join(SWEEP_CORNERS)})_cdiode_([^_]+)_low_range_([0-9.]+)")
    for path in folder.iterdir():
        match = pattern.fullmatch(path.name)
        if not match:
            continue
        key = (match.group(1), round(float(match.group(3))), round(1e12 * spice_value(match.group(2)), 6))
        if key in points:
            raise DatasheetError(f"{folder}: {points[key].name} and {path.name} are the same point")
        points[key] = path
    return points


def sweep_limits(rows):
    """The row, and the figure that it reads, for each range and bench of the sweep."""
    named = {row["name"]: row for row in rows}
    limits = {}
    for (low_range, bench), name in SWEEP_ROWS.items():
        if name not in named:
            raise DatasheetError(f"the specification has no row {name}")
        source, _, figure = named[name]["figure"].partition(".")
        if source != bench:
            raise DatasheetError(f"row {name} reads {named[name]['figure']}, not a figure of the {bench} bench")
        limits[low_range, bench] = (named[name], figure)
    return limits


def read_sweep(sweep, limits, capacitances):
    """Each point's figures, as {(low_range, corner, bench): {pF: value}}."""
    found = {}
    for bench in sorted({bench for _, bench in limits}):
        points = sweep_points(sweep, bench)
        for (low_range, corner, pf) in itertools.product((0, 1), SWEEP_CORNERS, capacitances):
            if (corner, low_range, pf) not in points:
                raise DatasheetError(f"{sweep / bench}: no run at {corner}, cdiode {pf:g} pF, "
                                     f"low_range {low_range}")
            figure = limits[low_range, bench][1]
            path = points[corner, low_range, pf] / "post.log"
            found.setdefault((low_range, corner, bench), {})[pf] = need(read_figures(path), [figure], path)[figure]
    return found


def span(passing):
    """Ends of the longest run of neighbouring capacitances that all pass, or None."""
    best, start = None, None
    ordered = sorted(passing)
    for index, pf in enumerate(ordered):
        if not passing[pf]:
            start = None
            continue
        start = index if start is None else start
        if best is None or index - start > best[1] - best[0]:
            best = (start, index)
    return None if best is None else (ordered[best[0]], ordered[best[1]])


def misses(found, limits, low_range, pf):
    names = {"ac": "bandwidth", "loop": "phase margin"}
    return [f"the {names[bench]} at {corner}" for corner in SWEEP_CORNERS for bench in ("ac", "loop")
            if not meets(limits[low_range, bench][0], found[low_range, corner, bench][pf])]


def miss_text(found, limits, low_range, pf):
    failing = misses(found, limits, low_range, pf)
    return f"At {pf:g} pF {' and '.join(failing)} {'misses its limit' if len(failing) == 1 else 'miss their limits'}."


def sweep_section(sweep, rows, capacitances):
    limits = sweep_limits(rows)
    found = read_sweep(sweep, limits, capacitances)
    capacitances = sorted(capacitances)
    tables, spans, limit_texts = {}, {}, {}
    for low_range in (0, 1):
        keys = [(low_range, corner, bench) for bench in ("ac", "loop") for corner in SWEEP_CORNERS]
        header = ["cdiode (pF)"] + [f"{'bandwidth (MHz)' if bench == 'ac' else 'phase margin (deg)'}, {corner}"
                                    for _, corner, bench in keys]
        tables[low_range] = table(header, [[f"{pf:g}"] + [number(found[key][pf]) for key in keys]
                                           for pf in capacitances])
        limit_texts[low_range] = " and ".join(limit_text(limits[low_range, bench][0]) for bench in ("ac", "loop"))

        ends = span({pf: not misses(found, limits, low_range, pf) for pf in capacitances})
        if ends is None:
            spans[low_range] = "No swept capacitance meets both limits at both corners."
            continue
        text = [f"Both limits hold at both corners from {ends[0]:g} to {ends[1]:g} pF."]
        below, above = capacitances.index(ends[0]) - 1, capacitances.index(ends[1]) + 1
        if below >= 0:
            text.append(miss_text(found, limits, low_range, capacitances[below]))
        if above < len(capacitances):
            text.append(miss_text(found, limits, low_range, capacitances[above]))
        spans[low_range] = textwrap.fill(" ".join(text), 82)
    return tables, spans, limit_texts


def records_section(records):
    linearity, checks, walk = [], [], []
    for corner in RECORD_CORNERS:
        folder = records / "linearity" / "spec" / "linearity" / corner
        figures = read_figures(folder / "command.log")
        for prefix, linear, top, name in (("", 4, 8, "high"), ("low_", 16, 32, "low")):
            compression = figures.get(prefix + "compression_ua")
            linearity.append([corner, name, number(figures[prefix + "zt_small_kohm"]),
                              f"{linear} uA: {number(figures[f'{prefix}zt_{linear}ua_kohm'])}",
                              f"{figures[prefix + 'flatness_pct']:.1f}",
                              f"beyond {top}" if compression is None else number(compression),
                              number(figures[prefix + "chain_compression_ua"])])
            for check in read_csv(folder / f"{prefix}linearity_checks.csv"):
                checks.append([corner, f"transimpedance, {name} range", check["current_ua"],
                               f"{number(float(check['model_zt_kohm']))} kOhm",
                               f"{number(float(check['transistor_zt_kohm']))} kOhm", f"{float(check['error_pct']):.1f} %"])
        figures = read_figures(records / "walk" / "spec" / "walk" / corner / "command.log")
        walk.append([corner, number(figures["walk_ns"]), number(figures["transistor_walk_ns"]),
                     number(figures["worst_check_difference_ps"])])
        for check in read_csv(records / "walk" / "spec" / "walk" / corner / "walk_checks.csv"):
            checks.append([corner, "crossing time, high range", check["current_ua"], f"{float(check['model_ns']):.3f} ns",
                           f"{float(check['transistor_ns']):.3f} ns", f"{float(check['difference_ps']):.0f} ps"])
    return (table(["corner", "range", "Zt small, model (kOhm)", "Zt at the top, model (kOhm)", "fall (%)",
                   "1 dB compression, model (uA)", "1 dB compression, chain (uA)"], linearity),
            table(["corner", "model walk (ns)", "transistor walk (ns)", "worst crossing difference (ps)"], walk),
            table(["corner", "record", "pulse (uA)", "model", "transistors", "difference"], checks))


# document

TEMPLATE = """\
..
   Generated by doc/datasheet.py, with the plots of doc/plots.py, from runs {run}, {records_run}, {sweep_run} and {blocks_run}.
   Rebuild it with make datasheet.

doctia datasheet
================

doctia is the photodiode receiver front end of an automotive lidar receiver on
IHP SG13G2. It turns the current of a 2 pF photodiode into a voltage pulse for a
comparator, with more than 50 MHz of bandwidth in each of two gain ranges. With GL
low the chain has 100 kOhm of transimpedance (high range), and with GL high it has
25 kOhm (low range), for echoes of up to 16 uA from near targets.

The pre-TIA has a split feedback network, RF2 in series with RF3 and CF1 across
RF3 alone, so a weak echo rises on the fast path through RF2 while CF1 keeps the
loop stable. In the low range NMOS switches place RL across the feedback network
and cut the loop gain by about as much as the feedback factor rises, so the loop
crosses over where it does in the high range. A post amplifier with a gain of two
and an AC-coupled feedback divider drives the comparator. Its bias comes from an
internal constant-gm reference. The range control logic gain_ctrl drives GL from a
range request on a 100 MHz clock and changes the range only outside the windows in
which the receiver listens for echoes.

Figures are from three runs. Run {run} (`signoff run signoff/doctia.toml`)
simulates every chain bench with all four blocks (pre-TIA, post amplifier, bias
reference and distribution) as drawn and extracted, runs the logic's RTL in
Icarus and takes it through the OpenROAD flow. Run {records_run} (`make records`) fits the
behavioural model at every corner and checks its long records against the chain.
Run {sweep_run} (`make cdiode`) repeats the ac and loop benches of the chain over
the photodiode capacitance. In the tables, "chain" marks a figure of the chain on
transistors, "model fit" one of the behavioural model, fitted from block runs with
the same netlists, "logic RTL" one of gain_ctrl's RTL in Icarus, "chain and RTL"
one of the chain driven by that RTL, and "routed logic" one of the flow's layout.

Ports
-----

{ports}
Operating conditions
--------------------

{conditions}
Every figure holds under these conditions. The photodiode's cathode must sit on a
quiet supply of its own, because its 2 pF couple any cathode noise straight into
IN (see Supply rejection). Only an acquisition after power-up resets the
integrator: with ACQ low at power-up OUT fails powerup_settling, and raising ACQ
at a GL edge restarts the integrator from the dark state, so under steady light
OUT then misses range_change_settling.

Specification
-------------

The worst case names the corner, or the mismatch sample at tt, at which a row
comes closest to its limit. A row that names a single corner is judged there
alone. A stretch row is recorded and gates nothing. The project's rows are its
own, held in the same sign-off run (run {run}).

High range
~~~~~~~~~~

These rows are judged with GL low, which is also the range of the rows that do
not depend on it.

{rows_high}
A row judged under one level of steady light names it. Under more steady light
the input noise rises, and at 20 uA it exceeds 3 pA/rtHz.

Low range
~~~~~~~~~

These rows are judged with GL high. The pulse amplitude of the low range is that
of an 8 uA pulse.

{rows_low}
Range change and control logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

{rows_logic}
Transimpedance
--------------

.. image:: plots/zt.png

Transimpedance against frequency in the high range at the five corners (run {run},
{chain}).

.. image:: plots/zt_low.png

Transimpedance against frequency in the low range at the five corners (run {run},
{chain}).

.. image:: plots/pulse.png

Response to a 2 uA, 100 ns photocurrent pulse with 4 ns edges in the high range
at the five corners (run {run}, {chain}).

.. image:: plots/pulse_low.png

Response to an 8 uA, 100 ns photocurrent pulse with 4 ns edges in the low range at
the five corners, from the range change bench, where gain_ctrl has set the low
range (run {run}, {chain}, gain_ctrl RTL in Icarus).

Noise
-----

.. image:: plots/noise.png

Input-referred noise current at tt in the high range (run {run},
{chain}).

Stability
---------

.. image:: plots/loop.png

Loop gain of the pre-TIA at ff_cold in the high range, where its loop gain is
highest (run {run}, {chain}, broken between TIAO and FB by double
injection).

Photodiode capacitance
----------------------

The bandwidth is least at ss_hot and the pre-TIA's phase margin at ff_cold, and
both depend on the photodiode's capacitance. Run {sweep_run} repeats the ac and
loop benches at these two corners in both ranges for photodiode capacitances of
{sweep_span} ({chain}).

The limits are those of the rows bandwidth and pretia_phase_margin
({limits_high}) in the high range, and of low_range_bandwidth and
low_range_phase_margin ({limits_low}) in the low range.

High range:

{sweep_high}
{span_high}

Low range:

{sweep_low}
{span_low}

Range control logic
-------------------

gain_ctrl is a synchronous block on CLK. RANGE_REQ and WINDOW each pass through a
two-flop synchroniser, and reset is asserted at once and released through two
flops. GL takes the synchronised request whenever the synchronised WINDOW is low,
and READY stays low for a hold-off after each change and after reset, until OUT
has settled.

{logic_ports}
{logic_timing}
WINDOW may rise only while READY is high and at least three CLK periods after
RANGE_REQ last changed. READY stays high for up to two periods after a request
while the request passes the synchroniser, and a window that rose sooner could
reach GL's register after the request, so GL would switch inside the window. Each
GL edge kicks OUT through the switch gates by more than an echo. The kick columns
give the largest departure of OUT from rest after each edge, and the settle
columns the time until OUT stays within 4 mV of rest. The
hold-offs are the parameters HOLDOFF and POWERUP_HOLDOFF of logic/gain_ctrl.sv.

The self-checking bench drives gain_ctrl and the behavioural model together over
every phase and spacing of the RANGE_REQ and WINDOW edges, and the reset test
samples the outputs after each of many resets (run {run}, logic RTL in Icarus):

{logic_bench}
The logic is taken through the OpenROAD flow for the kit's standard cells and
timed at their slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with
a 5% derate (run {run}, routed logic):

{flow}
Range change
------------

The range change bench runs the chain with gain_ctrl's RTL in Icarus driving GL
through the kit's sg13g2_buf_1. A controller that keeps the WINDOW rule requests
the low range and then the high range, and a pulse falls 0.2 us into each of three
windows: 2 uA in the high range, 8 uA in the low range and 2 uA back in the high
range. The settling time runs from each GL edge until OUT stays within 4 mV of its
rest level, and READY's time from the same edge. The margin is the least time by
which READY rises after OUT has settled. The gain ratio is the high range's
transimpedance over the low range's (run {run}, {chain}, gain_ctrl
RTL in Icarus).

{range_change}
Linear range and walk error
---------------------------

The table gives, in each range, the small-signal transimpedance, its value at the
top of the linear range (4 uA in the high range, 16 uA in the low range) and the
input for 1 dB of compression, the pulse current at which the transimpedance has
fallen by 1 dB under its value for the smallest pulse. Amplitudes are read 30 ns
into a 100 ns pulse, as in the pulse bench. The model's figures come from a sweep
of the behavioural model; the chain's 1 dB point is bracketed by pulses of the
chain on transistors around the model's point, within 15% steps, and
interpolated in dB (run {records_run}, every corner).

{linearity}
A comparator that fires at a fixed 10 mV under the baseline sees the crossing time
move with the pulse amplitude from 0.2 to 50 uA by the walk below (model, run
{records_run}; the transistor walk is taken between the 0.2 uA and 50 uA points).

{walk}
Each record is checked against three pulses of the chain on transistors (run
{records_run}, {chain}):

{checks}
Output rest level
-----------------

OUT rests at TIAO's level, because the post amplifier has unity gain at DC (run
{run}, {chain}).

{rest}
Over {samples} mismatch samples at tt, OUT at rest spans {rest_low} V to
{rest_high} V with a sigma of {rest_sigma} mV (run {run}).

Supply rejection
----------------

The pre-TIA's loads return to VDD, so the rest level of every stage, and of IN
with it, follows VDD. The photodiode's capacitance to its quiet cathode turns that
movement into a current that the whole transimpedance amplifies, and the gain from
VDD to OUT rises with frequency (run {run}, {chain}, photodiode cathode on a quiet
source of its own). The rows supply_gain and supply_step are stretch rows for this
reason, and the specification tables give their status.

.. image:: plots/psr.png

{supply}
The receiver therefore needs a quiet supply in the band of the echoes. Ripple on
VDD must move OUT by less than a tenth of the swing of the smallest echo, 0.2 uA
at the corner's transimpedance, which is about 2 mV for 100 kOhm. The table gives
the largest ripple amplitude (mV, peak) that meets this, from the VDD-to-OUT gain
of the psr bench and the transimpedance of the ac bench at the same corner (run
{run}, {chain}).

{ripple}
Over 1 to 100 MHz the least allowed ripple is {ripple_least} mV peak, at
{ripple_mhz} MHz at {ripple_corner} (run {run}). Ripple from a laser driver on
the same supply, which kicks VDD when near echoes return, must be held under this
level. The VDD-to-OUT gain still rises at 100 MHz (plot above), so ripple above the
band must be smaller again.

Behavioural model
-----------------

model/doctia_model.sv is a real-number SystemVerilog model of the chain that takes
GL and holds a parameter set for each range. The parameters are fitted at each
corner from block runs of the pre-TIA (loaded by a post amplifier), its feedback
network and the post amplifier (run {run}, block runs of the extracted blocks). The high range's set:

{model}
The low range has a pre-TIA and feedback network of its own, fitted with GL high,
and shares the post amplifier's parameters with the high range:

{model_low}
Layout
------

Every block of the chain is drawn from the kit's PCells, passes the kit's DRC deck
and LVS in its own configuration, and is simulated extracted in every chain bench.
The table comes from run {blocks_run} (`signoff run` of each block's configuration,
each SIGNOFF PASS).

{blocks}
.. image:: pretia_layout.png
   :width: 480px

The pre-TIA.

.. image:: postamp_layout.png
   :width: 480px

The post amplifier. CBP fills the lower part.

.. image:: bias_ref_layout.png
   :width: 360px

The bias reference.

.. image:: bias_dist_layout.png
   :width: 300px

The bias distribution.

.. image:: gain_ctrl_layout.png
   :width: 240px

gain_ctrl as routed by the flow. It has {cells} cells ({cells_with_fill} with
fillers) in {area} um2 of standard cells, on a core of {core_area} um2 (run {run},
routed logic).
"""

PORTS = table(["port", "direction", "description"], [
    ["IN", "input", "photodiode anode, photocurrent flows into the pin"],
    ["OUT", "output", "output voltage, falls for a photocurrent pulse, drives 100 fF"],
    ["GL", "input", "gain range, low for 100 kOhm (high range), high for 25 kOhm (low range)"],
    ["HOLD", "input", "high during a shot, holds the ambient-light loop"],
    ["ACQ", "input", "high for the acquisition after power-up: 4 us of integrator reset, then about 30 times its gain"],
    ["SETTLED", "output", "high while the ambient-light loop has cancelled the steady light"],
    ["VDD", "supply", "1.08 to 1.32 V"],
    ["VSS", "ground", "substrate and ground"],
])

CONDITIONS = table(["condition", "value"], [
    ["supply", "1.08 to 1.32 V"],
    ["temperature", "-40 to 125 C"],
    ["photodiode", "2 pF in parallel with 100 MOhm, cathode on a quiet supply"],
    ["load", "100 fF at OUT"],
    ["pulse", "100 ns with 4 ns edges, up to 2 uA in the high range and 16 uA in the low range"],
    ["process", "ss, tt and ff, passives at their worst and best cases"],
    ["logic clock", f"{CLOCK_MHZ} MHz"],
    ["ACQ and HOLD", "ACQ high for the first 40 us after power-up, HOLD low outside a shot"],
])

LOGIC_PORTS = table(["port", "direction", "description"], [
    ["CLK", "input", f"{CLOCK_MHZ} MHz control clock"],
    ["RST_N", "input", "asynchronous reset, active low, released synchronously"],
    ["RANGE_REQ", "input", "1 requests the low range, asynchronous to CLK"],
    ["WINDOW", "input", "high while the receiver listens for a shot's echoes, asynchronous to CLK"],
    ["GL", "output", "to the pre-TIA, 1 selects the low range"],
    ["RANGE", "output", "the range in effect, a copy of GL"],
    ["READY", "output", "high only when the synchronised request equals GL and the hold-off has run out"],
])


def logic_timing(holdoffs):
    return table(["event", "response"], [
        ["RST_N falls", "GL (high range) and READY go low at once"],
        ["RST_N rises", f"READY rises POWERUP_HOLDOFF = {cycles_text(holdoffs['POWERUP_HOLDOFF'])} after the "
                        "second rising CLK edge that follows"],
        ["RANGE_REQ changes", "READY falls on the second rising CLK edge after the change"],
        ["GL follows RANGE_REQ", "on the third rising CLK edge after the change, or on the first later edge at "
                                 "which the synchronised WINDOW is low"],
        ["GL changes", f"READY rises HOLDOFF = {cycles_text(holdoffs['HOLDOFF'])} later, or when a longer "
                       "hold-off still running ends"],
    ])


def logic_bench_table(figures):
    return table(["figure", "value"], [
        ["failed checks of the self-checking bench", f"{figures['failures']:.0f}"],
        ["outputs unknown after reset", f"{figures['reset_unknowns']:.0f}"],
    ])


def images_exist(text, folder):
    for name in re.findall(r"image::\s*(\S+)", text):
        if not (folder / name).is_file():
            raise DatasheetError(f"{folder / name}: no such file, draw it first")


# drawn blocks: the configuration of each, and the block row that it signs off
BLOCKS = [("pretia", "pretia", "pretia_phase_margin", "deg"), ("postamp", "postamp", "postamp_phase_margin", "deg"),
          ("bias_ref", "bias", "bias_startup", "us"), ("bias_dist", "bias", None, None)]


def read_report(path):
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file, run signoff run on its configuration first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not a report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path}: no figures in the report")
    if report.get("verdict") != "PASS":
        raise DatasheetError(f"{path}: verdict is {report.get('verdict')!r}, not PASS")
    return report["figures"]


def block_figure(figures, name, path):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: no figure {name}")
    return float(value)


def blocks_section(reports):
    lines, total = [], 0.0
    for cell, config, row, unit in BLOCKS:
        path = reports / config / "report.json"
        figures = read_report(path)
        area = block_figure(figures, f"{cell}.area_um2", path)
        wiring = block_figure(figures, f"{cell}.wiring_fF", path)
        own = f"{row} {number(block_figure(figures, f'spec.{row}', path))} {unit}" if row else "with bias_ref"
        total += area
        lines.append([cell, f"signoff/{config}.toml", number(area, 5), number(wiring), own])
    lines.append(["all four", "", number(total, 5), "", ""])
    return table(["block", "configuration", "area (um2)", "extracted wiring (fF)", "own row, worst corner"], lines)


def build(runs, records, sweep, run, records_run, sweep_run, capacitances=SWEEP_PF, logic=LOGIC,
          reports=ROOT / "build" / "signoff", blocks_run=None):
    rows = read_rows()
    values = read_values(runs / "values.csv")
    groups = grouped_rows(rows, values, read_pending(), lambda row: spec_rows.points(runs, row, CORNERS), run)
    rest, (samples, low, high, sigma) = rest_section(runs)
    linearity, walk, checks = records_section(records)
    supply = supply_section(runs)
    ripple, (ripple_corner, ripple_least, ripple_mhz) = ripple_section(runs)
    model, model_low = model_section(runs)
    flow, flow_figures = flow_section(runs)
    sweeps, spans, limits = sweep_section(sweep, rows["specification"], capacitances)
    holdoffs = read_parameters(logic, ("HOLDOFF", "POWERUP_HOLDOFF"))
    if not blocks_run:
        raise DatasheetError("name the run of the blocks' own configurations")
    pf = sorted(capacitances)
    return TEMPLATE.format(
        run=run, records_run=records_run, sweep_run=sweep_run, chain=CHAIN, ports=PORTS, conditions=CONDITIONS,
        rows_high=groups["high"], rows_low=groups["low"], rows_logic=groups["logic"],
        linearity=linearity, walk=walk, checks=checks, rest=rest, samples=samples,
        rest_low=number(low), rest_high=number(high), rest_sigma=number(1e3 * sigma),
        supply=supply, ripple=ripple, ripple_least=number(ripple_least), ripple_mhz=number(ripple_mhz),
        ripple_corner=ripple_corner, model=model, model_low=model_low,
        sweep_span=", ".join(f"{value:g}" for value in pf[:-1]) + f" and {pf[-1]:g} pF",
        limits_high=limits[0], limits_low=limits[1], sweep_high=sweeps[0], sweep_low=sweeps[1],
        span_high=spans[0], span_low=spans[1],
        logic_ports=LOGIC_PORTS, logic_timing=logic_timing(holdoffs), logic_bench=logic_bench_table(logic_bench(runs)),
        flow=flow, range_change=range_change_section(runs), blocks=blocks_section(reports), blocks_run=blocks_run,
        cells=f"{flow_figures['cells']:.0f}", cells_with_fill=f"{flow_figures['cells_with_fill']:.0f}",
        area=flow_value("area_um2", flow_figures["area_um2"]),
        core_area=flow_value("core_area_um2", flow_figures["core_area_um2"]))


def capacitance_list(text):
    try:
        values = [round(1e12 * spice_value(word), 6) for word in text.split(",") if word.strip()]
    except DatasheetError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if len(values) < 2 or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"'{text}': give two or more different capacitances")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="build doc/datasheet.rst from a signoff run, the records and the "
                                                 "photodiode capacitance sweep")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "doctia" / "spec")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--sweep", type=Path, default=ROOT / "build" / "signoff" / "cdiode" / "spec")
    parser.add_argument("--cdiode", type=capacitance_list, default=list(SWEEP_PF),
                        help="capacitances of the sweep, as make cdiode gives them (1p,1.5p,...)")
    parser.add_argument("--run", required=True, help="name of the signoff run")
    parser.add_argument("--records-run", required=True, help="name of the records run")
    parser.add_argument("--sweep-run", required=True, help="name of the capacitance sweep")
    parser.add_argument("--blocks-run", required=True, help="name of the runs of the blocks' own configurations")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = build(args.runs, args.records, args.sweep, args.run, args.records_run, args.sweep_run, args.cdiode,
                     blocks_run=args.blocks_run)
        images_exist(text, args.out.parent)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
