#!/usr/bin/env python3
import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "doctia.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RECORD_CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
CHAIN = "chain, pre-TIA extracted"


class DatasheetError(Exception):
    pass


# reading

def read_rows(config=CONFIG):
    """Rows of the specification, then the project's own rows."""
    rows = {}
    for origin, path in (("specification", config.parent / "doctia.limits.toml"), ("project", config)):
        with open(path, "rb") as handle:
            rows[origin] = tomllib.load(handle).get("spec", [])
    return rows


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
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: '{line.strip()}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: '{line.strip()}' is not finite")
            figures[match.group(1)] = value
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def bench_figures(runs, bench, where, log):
    return read_figures(runs / bench / where / log)


def read_csv(path):
    if not path.exists():
        raise DatasheetError(f"{path}: no such file, run make records first")
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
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
        return f"{number(row['min'])} to {number(row['max'])} {unit}".strip()
    if "min" in row:
        return f"at least {number(row['min'])} {unit}".strip()
    return f"at most {number(row['max'])} {unit}".strip()


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, found):
    def distance(item):
        value = item[1]
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        return min(margins)
    return min(found.items(), key=distance)


# sections

def rows_section(rows, values):
    lines = []
    for row in rows:
        found = values.get(row["name"])
        if not found:
            raise DatasheetError(f"row {row['name']} has no value in the run")
        typical = found.get("tt")
        if typical is None:
            samples = [value for where, value in found.items() if where.startswith("tt")]
            typical = statistics.median(samples) if samples else None
        where, value = worst(row, found)
        status = "met" if all(meets(row, v) for v in found.values()) else "missed"
        source = "model fit" if row["figure"].startswith("model.") else "chain"
        kind = "stretch" if row.get("stretch") else "binding"
        lines.append([row["name"], kind, limit_text(row), "" if typical is None else number(typical),
                      f"{number(value)} ({where})", source, status])
    return table(["row", "kind", "limit", "typical", "worst (where)", "from", "status"], lines)


def model_section(runs):
    names = [("pre_gain_kohm", "pre-TIA gain (kOhm)"), ("pre_pair_mhz", "pre-TIA pole pair (MHz)"),
             ("pre_q", "pre-TIA pair Q"), ("pre_inner_mhz", "pre-TIA inner pole (MHz)"),
             ("lag_zero_mhz", "feedback zero (MHz)"), ("lag_pole_mhz", "feedback pole (MHz)"),
             ("post_dc_gain", "post-amplifier DC gain"), ("shelf_zero_khz", "CBP shelf zero (kHz)"),
             ("shelf_pole_khz", "CBP shelf pole (kHz)"), ("post_pole_mhz", "post-amplifier pole (MHz)"),
             ("post_pair_mhz", "post-amplifier pole pair (MHz)"), ("post_q", "post-amplifier pair Q"),
             ("tiao_min_v", "TIAO floor, static (V)"), ("out_min_v", "OUT floor after a fast input step (mV)"),
             ("out_max_v", "OUT ceiling, static (V)"), ("noise_parthz", "input noise (pA/rtHz)"),
             ("bw_transistor_mhz", "chain bandwidth, transistors (MHz)"),
             ("bw_model_mhz", "chain bandwidth, model (MHz)"), ("bw_error_pct", "bandwidth error (%)")]
    fitted = {corner: bench_figures(runs, "model", corner, "command.log") for corner in CORNERS}
    lines = []
    for name, label in names:
        if any(name not in fitted[corner] for corner in CORNERS):
            raise DatasheetError(f"model figure {name} is missing from a corner")
        scale = 1e3 if label.endswith("(mV)") else 1
        lines.append([label] + [number(scale * fitted[corner][name]) for corner in CORNERS])
    return table(["parameter"] + list(CORNERS), lines)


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


def supply_section(runs):
    ripple = 0.1 * 10 ** (bench_figures(runs, "psr", "tt", "post.log")["peak_gain_db"] / 20)
    lines = []
    for corner in CORNERS:
        figures = bench_figures(runs, "psr", corner, "post.log")
        lines.append([corner, number(figures["peak_gain_db"]), number(figures["peak_freq_mhz"]),
                      number(figures["cathode_gain_db"]), number(figures["step_excursion_mv"])])
    return table(["corner", "VDD to OUT peak (dB)", "at (MHz)", "cathode to OUT peak (dB)",
                  "10 mV step at OUT (mV)"], lines), ripple


def records_section(records):
    linearity, checks, walk = [], [], []
    for corner in RECORD_CORNERS:
        figures = read_figures(records / "linearity" / "spec" / "linearity" / corner / "command.log")
        compression = figures.get("compression_ua")
        linearity.append([corner, number(figures["zt_small_kohm"]), number(figures["zt_4ua_kohm"]),
                          f"{figures['flatness_pct']:.1f}", "beyond 8" if compression is None else number(compression)])
        for check in read_csv(records / "linearity" / "spec" / "linearity" / corner / "linearity_checks.csv"):
            checks.append([corner, "transimpedance", check["current_ua"], f"{number(float(check['model_zt_kohm']))} kOhm",
                           f"{number(float(check['transistor_zt_kohm']))} kOhm", f"{float(check['error_pct']):.1f} %"])
        figures = read_figures(records / "walk" / "spec" / "walk" / corner / "command.log")
        walk.append([corner, number(figures["walk_ns"]), number(figures["transistor_walk_ns"]),
                     number(figures["worst_check_difference_ps"])])
        for check in read_csv(records / "walk" / "spec" / "walk" / corner / "walk_checks.csv"):
            checks.append([corner, "crossing time", check["current_ua"], f"{float(check['model_ns']):.3f} ns",
                           f"{float(check['transistor_ns']):.3f} ns", f"{float(check['difference_ps']):.0f} ps"])
    return (table(["corner", "Zt small (kOhm)", "Zt at 4 uA (kOhm)", "fall to 4 uA (%)", "1 dB compression (uA)"], linearity),
            table(["corner", "model walk (ns)", "transistor walk (ns)", "worst crossing difference (ps)"], walk),
            table(["corner", "record", "pulse (uA)", "model", "transistors", "difference"], checks))


# document

TEMPLATE = """\
..
   Generated by doc/datasheet.py, with the plots of doc/plots.py, from run {run} and run {records_run}.
   Rebuild it with make datasheet.

doctia datasheet
================

doctia is the photodiode receiver front end of an automotive lidar receiver on
IHP SG13G2. It turns the current of a 2 pF photodiode into a voltage with
100 kOhm of transimpedance and more than 50 MHz of bandwidth. The pre-TIA has a
split feedback network, RF2 in series with RF3 and CF1 across RF3 alone, so a weak
echo rises on the fast path through RF2 while CF1 keeps the loop stable. A post
amplifier with a gain of two and an AC-coupled feedback divider drives the
comparator. Its bias comes from an internal constant-gm reference.

Figures are from run {run} (`signoff run signoff/doctia.toml`), where every chain
bench simulates the pre-TIA as drawn and extracted and the post amplifier and the
bias blocks as schematics, and from run {records_run} (`make records`), where the
behavioural model is fitted at each corner and checked against the chain. In the
tables, "chain" marks a figure of the chain on transistors and "model fit" one of
the behavioural model, fitted from block runs with the same netlists.

Ports
-----

{ports}
Operating conditions
--------------------

{conditions}
Every figure holds under these conditions. The photodiode's cathode must sit on a
quiet supply of its own, because its 2 pF couple any cathode noise straight into
IN (see Supply rejection).

Specification
-------------

{rows}
A stretch row is recorded and gates nothing. The project adds rows of its own,
held in the same sign-off run:

{project}
Transimpedance
--------------

.. image:: plots/zt.png

Transimpedance against frequency at the five corners (run {run}, {chain}).

.. image:: plots/pulse.png

Response to a 2 uA, 100 ns photocurrent pulse with 4 ns edges at the five corners
(run {run}, {chain}).

Noise
-----

.. image:: plots/noise.png

Input-referred noise current at tt (run {run}, {chain}).

Stability
---------

.. image:: plots/loop.png

Loop gain of the pre-TIA at ff_cold, where its loop gain is highest (run {run},
{chain}, broken between TIAO and FB by double injection).

Linear range and walk error
---------------------------

The table gives the small-signal transimpedance, its value for a 4 uA pulse and
the clipping point, the pulse current at which the transimpedance has fallen by
1 dB. Amplitudes are read 30 ns into a 100 ns pulse, as in the pulse bench
(behavioural model, run {records_run}).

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

VDD reaches OUT mostly through IN: the pre-TIA's input level moves with VDD, and
the photodiode's capacitance to its quiet cathode turns that into a current that
the full transimpedance amplifies. At tt a ripple of 0.1 mV near 100 MHz appears
as {ripple} mV at OUT, so the supply must be filtered in the band (run {run},
{chain}, photodiode cathode on a quiet source of its own).

.. image:: plots/psr.png

{supply}
Behavioural model
-----------------

model/doctia_model.sv is a real-number SystemVerilog model of the chain. Its
parameters are fitted at each corner from block runs of the pre-TIA (loaded by a
post amplifier), its feedback network and the post amplifier (run {run}):

{model}
Layout
------

.. image:: pretia_layout.png

The pre-TIA as drawn, 80.85 um by 52.04 um, DRC clean and matched by LVS.
"""

PORTS = table(["port", "direction", "description"], [
    ["IN", "input", "photodiode anode, photocurrent flows into the pin"],
    ["OUT", "output", "output voltage, falls for a photocurrent pulse, drives 100 fF"],
    ["VDD", "supply", "1.08 to 1.32 V"],
    ["VSS", "ground", "substrate and ground"],
])

CONDITIONS = table(["condition", "value"], [
    ["supply", "1.08 to 1.32 V"],
    ["temperature", "-40 to 125 C"],
    ["photodiode", "2 pF in parallel with 100 MOhm, cathode on a quiet supply"],
    ["load", "100 fF at OUT"],
    ["pulse", "100 ns with 4 ns edges"],
    ["process", "ss, tt and ff, passives at their worst and best cases"],
])


def build(runs, records, run, records_run):
    rows = read_rows()
    values = read_values(runs / "values.csv")
    rest, (samples, low, high, sigma) = rest_section(runs)
    linearity, walk, checks = records_section(records)
    supply, ripple = supply_section(runs)
    return TEMPLATE.format(
        run=run, records_run=records_run, chain=CHAIN, ports=PORTS, conditions=CONDITIONS,
        rows=rows_section(rows["specification"], values), project=rows_section(rows["project"], values),
        linearity=linearity, walk=walk, checks=checks, rest=rest, samples=samples,
        rest_low=number(low), rest_high=number(high), rest_sigma=number(1e3 * sigma),
        supply=supply, ripple=number(ripple, 2), model=model_section(runs))


def main(argv=None):
    parser = argparse.ArgumentParser(description="build doc/datasheet.rst from a signoff run and the records")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "doctia" / "spec")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--run", required=True, help="name of the signoff run")
    parser.add_argument("--records-run", required=True, help="name of the records run")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = build(args.runs, args.records, args.run, args.records_run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
