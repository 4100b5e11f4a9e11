#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
import measure  # noqa: E402
from fit import FitError, MeasureError  # noqa: E402

PULSE_DECK = fit.ROOT / "benches" / "record_pulse.sp"
PULSE_START_S = 50e-9
PULSE_WIDTH_S = 100e-9

LINEARITY_UA = np.round(np.arange(0.1, 8.01, 0.1), 3)
LINEAR_RANGE_UA = 4.0
LINEARITY_CHECKS_UA = (1.0, 4.0, 6.0)
COMPRESSION_DB = 1.0
LOW_SCALE = 4                  # low range: a quarter of the transimpedance, four times the current
LOW = "low_"

WALK_UA = (0.2, 0.3, 0.5, 0.7, 1, 1.5, 2, 3, 5, 7, 10, 15, 20, 30, 50)
WALK_CHECKS_UA = (0.2, 2.0, 50.0)
THRESHOLD_V = 10e-3


# measurements on one record

def amplitude(time, out):
    return measure.leading_edge(time, out, PULSE_START_S, PULSE_WIDTH_S)[2]


def crossing(time, out, threshold=THRESHOLD_V):
    """Time from the pulse start until OUT has fallen threshold under its baseline."""
    window, baseline, *_ = measure.leading_edge(time, out, PULSE_START_S, PULSE_WIDTH_S)
    reached = measure.first_crossing(time, out, baseline - threshold, PULSE_START_S)
    if reached is None:
        raise MeasureError(f"OUT never falls {1e3 * threshold:.3g} mV under its baseline")
    return reached - PULSE_START_S


def compression_point(currents, transimpedance, depth_db=COMPRESSION_DB):
    """Pulse current where the transimpedance has fallen depth_db under its small-signal value."""
    loss_db = 20 * np.log10(transimpedance[0] / np.asarray(transimpedance))
    beyond = np.flatnonzero(loss_db > depth_db)
    if beyond.size == 0:
        return None
    k = beyond[0]
    return float(np.interp(depth_db, [loss_db[k - 1], loss_db[k]], [currents[k - 1], currents[k]]))


def find_compression(zt_of, small_ua, guess_ua, depth_db=COMPRESSION_DB, step=1.15, tries=8):
    """Current where zt_of has fallen depth_db under zt_of(small_ua), searched around guess_ua.

    zt_of takes a list of currents and returns their transimpedances; the search brackets the
    knee with points a factor step apart, widening at most tries times, and interpolates in dB."""
    currents = [guess_ua / step, guess_ua, guess_ua * step]
    values = dict(zip([small_ua] + currents, zt_of([small_ua] + currents)))
    for _ in range(tries + 1):
        ordered = sorted(values)
        knee = compression_point(np.array(ordered), np.array([values[a] for a in ordered]), depth_db)
        loss_first = 20 * np.log10(values[small_ua] / values[ordered[1]])
        if knee is not None and loss_first <= depth_db:
            return knee
        nxt = ordered[1] / step if loss_first > depth_db else ordered[-1] * step
        if nxt <= small_ua:
            break
        values.update(zip([nxt], zt_of([nxt])))
    raise MeasureError(f"no {depth_db:g} dB compression found between {small_ua:g} and {max(values):g} uA")


def walk(currents, times):
    """Spread of the crossing time over the pulse amplitudes, and the amplitudes at its ends."""
    slowest, fastest = int(np.argmax(times)), int(np.argmin(times))
    return times[slowest] - times[fastest], currents[slowest], currents[fastest]


# transistor points

def pulse_deck(header, netlist, amplitude_a, low_range=False):
    text = fit.block_deck(header, netlist, PULSE_DECK)
    for name, value in (("amplitude", f"{amplitude_a:.6g}"), ("low_range", "1" if low_range else "0")):
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise FitError(f"{PULSE_DECK.name}: needs exactly one '.param {name}=' line")
    return text


def transistor_pulses(folder, header, netlist, amplitudes_a, low_range=False, stem="record"):
    folder = Path(folder)
    records = []
    for index, amplitude_a in enumerate(amplitudes_a):
        name = f"{stem}_{LOW if low_range else ''}{index}"
        (folder / f"{name}.sp").write_text(pulse_deck(header, netlist, amplitude_a, low_range))
        target = folder / "record_pulse.dat"
        if target.exists():
            target.unlink()
        fit.run_spice(folder, f"{name}.sp", f"{name}.log")
        shutil.move(target, folder / f"{name}.dat")
        table = measure.read_table(folder / f"{name}.dat", 2)
        records.append((table[:, 0], table[:, 1]))
    return records


# records

def linearity_range(folder, header, netlist, image, low_range):
    scale = LOW_SCALE if low_range else 1
    prefix = LOW if low_range else ""
    currents, linear_ua = LINEARITY_UA * scale, LINEAR_RANGE_UA * scale
    checks_ua = [a * scale for a in LINEARITY_CHECKS_UA]

    model = fit.model_pulses(folder, image, currents * 1e-6, low_range=low_range)
    zt = np.array([amplitude(t, out) for t, out, _ in model]) / (currents * 1e-6)
    knee = compression_point(currents, zt)

    checks = transistor_pulses(folder, header, netlist, [a * 1e-6 for a in checks_ua], low_range)
    rows = ["current_ua,model_zt_kohm,transistor_zt_kohm,error_pct"]
    errors = []
    for current, (t, out) in zip(checks_ua, checks):
        model_zt = float(np.interp(current, currents, zt))
        transistor_zt = amplitude(t, out) / (current * 1e-6)
        errors.append(100 * (model_zt - transistor_zt) / transistor_zt)
        rows.append(f"{current:g},{model_zt / 1e3:.4f},{transistor_zt / 1e3:.4f},{errors[-1]:.2f}")
    (Path(folder) / f"{prefix}linearity_checks.csv").write_text("\n".join(rows) + "\n")

    def chain_zt(points_ua):
        pulses = transistor_pulses(folder, header, netlist, [a * 1e-6 for a in points_ua], low_range,
                                   stem=f"knee_{len(chain_points)}")
        values = [amplitude(t, out) / (a * 1e-6) for a, (t, out) in zip(points_ua, pulses)]
        chain_points.extend(zip(points_ua, values))
        return values

    chain_points = []
    chain_knee = find_compression(chain_zt, float(currents[0]), knee if knee is not None else float(currents[-1]))
    (Path(folder) / f"{prefix}compression_chain.csv").write_text(
        "current_ua,transistor_zt_kohm\n" + "".join(f"{a:g},{z / 1e3:.4f}\n" for a, z in sorted(chain_points)))

    inside = currents <= linear_ua
    (Path(folder) / f"{prefix}linearity.csv").write_text(
        "current_ua,model_zt_kohm\n" + "".join(f"{a:g},{z / 1e3:.4f}\n" for a, z in zip(currents[inside], zt[inside])))

    figures = {
        "zt_small_kohm": zt[0] / 1e3,
        f"zt_{linear_ua:g}ua_kohm": float(np.interp(linear_ua, currents, zt)) / 1e3,
        "flatness_pct": 100 * (1 - zt[inside].min() / zt[0]),
        "worst_check_error_pct": max(errors, key=abs),
    }
    figures["chain_compression_ua"] = chain_knee
    if knee is not None:
        figures["compression_ua"] = knee
    else:
        print(f"note: no {COMPRESSION_DB:g} dB compression up to {currents[-1]:g} uA in the "
              f"{'low' if low_range else 'high'} range", file=sys.stderr)
    for current, error in zip(checks_ua, errors):
        figures[f"check_{current:g}ua_error_pct".replace(".", "p")] = error
    return {prefix + name: value for name, value in figures.items()}


def linearity(folder, header, netlist, image):
    """Transimpedance against pulse current in both ranges, each checked at three transistor pulses."""
    return {**linearity_range(folder, header, netlist, image, False),
            **linearity_range(folder, header, netlist, image, True)}


def walk_record(folder, header, netlist, image):
    currents = np.array(WALK_UA, dtype=float)
    model = fit.model_pulses(folder, image, currents * 1e-6)
    times = np.array([crossing(t, out) for t, out, _ in model])
    spread, slowest, fastest = walk(currents, times)

    checks = transistor_pulses(folder, header, netlist, [a * 1e-6 for a in WALK_CHECKS_UA])
    rows = ["current_ua,model_ns,transistor_ns,difference_ps"]
    transistor_times = []
    differences = []
    for current, (t, out) in zip(WALK_CHECKS_UA, checks):
        model_time = float(np.interp(current, currents, times))
        transistor_times.append(crossing(t, out))
        differences.append(1e12 * (model_time - transistor_times[-1]))
        rows.append(f"{current:g},{1e9 * model_time:.4f},{1e9 * transistor_times[-1]:.4f},{differences[-1]:.1f}")
    (Path(folder) / "walk_checks.csv").write_text("\n".join(rows) + "\n")
    (Path(folder) / "walk.csv").write_text(
        "current_ua,model_ns\n" + "".join(f"{a:g},{1e9 * t:.4f}\n" for a, t in zip(currents, times)))

    transistor_spread = walk(np.array(WALK_CHECKS_UA), np.array(transistor_times))[0]
    return {
        "walk_ns": 1e9 * spread,
        "slowest_ua": slowest,
        "fastest_ua": fastest,
        "transistor_walk_ns": 1e9 * transistor_spread,
        "worst_check_difference_ps": max(differences, key=abs),
        "threshold_mv": 1e3 * THRESHOLD_V,
    }


RECORDS = {"linearity": linearity, "walk": walk_record}


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of the behavioural model at one corner")
    parser.add_argument("record", choices=sorted(RECORDS))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not all((folder, header, netlist, corner)):
        print("records: run under signoff, which sets SIGNOFF_DIR, _HEADER, _NETLIST and _CORNER", file=sys.stderr)
        return 2

    try:
        fitted = fit.fit_corner(folder, header, netlist, corner)
        image = Path(folder) / "model.vvp"
        figures = RECORDS[args.record](folder, header, netlist, image)
    except (FitError, MeasureError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    figures["model_bw_error_pct"] = fitted["bw_error_pct"]
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"records: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
