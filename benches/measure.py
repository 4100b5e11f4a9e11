#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

REFERENCE_HZ = 3e6
HALF_POWER_DB = 10 * math.log10(2)
BASELINE_S = 20e-9
AMPLITUDE_S = 30e-9
NOISE_BAND_HZ = (1e6, 50e6)
SUPPLY_FRACTION = 0.95
CURRENT_BAND = 0.02
SUPPLY_BAND_HZ = (1e6, 100e6)
STEP_LEAST_V = 1e-4
STEP_EDGE_FRACTION = 0.01
SETTLED_FRACTION = 0.1
SETTLE_BAND_V = 4e-3
AMBIENT_BAND_V = 10e-3
REST_CHECK_S = 1e-6
GL_LEAST_V = 0.5
SUPPLY_OFF_FRACTION = 0.05
BASELINE_SHIFT_FRACTION = 0.005
BIAS_LINES = {"i(vsense)": "iref", "i(vp0)": "vb0", "i(vp1)": "vb1", "i(vp2)": "vb2", "i(vp3)": "vb3"}
OP_TAIL_FRACTION = 0.2
OP_DRIFT_FRACTION = 0.002

COLUMNS = {"ac": 3, "loop": 3, "postloop": 3, "ambloop": 3, "pulse": 9, "noise": 2, "startup": 3, "compare": 2,
           "psr": 5, "psr_step": 3, "compression": 3, "range_change": 5, "powerup": 3,
           "bias_startup": 7, "bias_startup_op": 6, "ambient": 3}
HEADERS = {"ac": ["frequency", "zt", "zt"],
           "loop": ["frequency", "t", "t"],
           "pulse": ["time", "v(out)", "v(xdut.tiao)", "tail_vsd", "load_vsd",
                     "margin_xm4", "margin_xm5", "margin_xm6", "margin_xm7"],
           "noise": ["frequency", "inoise_spectrum"],
           "compare_split": ["time", "v(outs)"],
           "compare_conv": ["time", "v(outc)"],
           "startup": ["time", "v(vdd)", "i(vsense)"],
           "psr": ["frequency", "supply_gain", "supply_gain", "cathode_gain", "cathode_gain"],
           "psr_step": ["time", "v(out)", "v(vdd)"],
           "compression": ["time", "v(out)", "i(vpd)"],
           "range_change": ["time", "v(out)", "v(gl)", "v(ready)", "i(vpd)"],
           "powerup": ["time", "v(out)", "v(vdd)"],
           "bias_startup": ["time", "v(vdd)", *BIAS_LINES],
           "bias_startup_op": ["time", *BIAS_LINES],
           "ambient": ["time", "v(xdut.tiao)", "v(settled)"]}


class MeasureError(Exception):
    pass


# reading

def parse_number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{token}' is not finite")
    if not NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: '{token}' is not a number")
    return value


def looks_numeric(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def split_lines(text, name):
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{name}: empty file")
    if looks_numeric(lines[0][1][0]):
        raise MeasureError(f"{name}: missing header line")
    return lines[1:]


def parse_table(text, columns, name):
    rows = []
    numbers = []
    for number, tokens in split_lines(text, name):
        where = f"{name} line {number}"
        if len(tokens) != columns:
            raise MeasureError(f"{where}: expected {columns} columns, found {len(tokens)}")
        rows.append([parse_number(token, where) for token in tokens])
        numbers.append(number)

    if len(rows) < 3:
        raise MeasureError(f"{name}: {len(rows)} data rows, at least 3 are needed")

    table = np.array(rows)
    stalled = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if stalled.size:
        raise MeasureError(f"{name} line {numbers[stalled[0] + 1]}: scale does not increase")
    return table


def parse_operating_point(text, name):
    lines = split_lines(text, name)
    if len(lines) != 1:
        raise MeasureError(f"{name}: expected one data line, found {len(lines)}")
    number, tokens = lines[0]
    values = [parse_number(token, f"{name} line {number}") for token in tokens]
    return values[-1]


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def check_header(text, names, name):
    header = next(line.split() for line in text.splitlines() if line.strip())
    if header != names:
        raise MeasureError(f"{name}: header is '{' '.join(header)}', expected '{' '.join(names)}'")


def read_table(path, columns, names=None):
    text = read_text(path)
    table = parse_table(text, columns, Path(path).name)
    if names is not None:
        check_header(text, names, Path(path).name)
    return table


def read_vectors(path, names):
    """The scale and the named vectors of a wrdata file; a name written twice is a complex vector."""
    text = read_text(path)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if looks_numeric(lines[0][0]):
        raise MeasureError(f"{path}: missing header line")
    header = lines[0]
    table = parse_table(text, len(header), str(path))
    vectors = {header[0]: table[:, 0]}
    for name in names:
        where = [k for k, label in enumerate(header) if label == name]
        if len(where) == 1:
            vectors[name] = table[:, where[0]]
        elif len(where) == 2 and where[1] == where[0] + 1:
            vectors[name] = table[:, where[0]] + 1j * table[:, where[1]]
        else:
            raise MeasureError(f"{path}: no column '{name}' in the header")
    return vectors


def read_operating_point(path):
    return parse_operating_point(read_text(path), Path(path).name)


# interpolation

def value_at(x, y, point):
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"{point:.5g} lies outside the data ({x[0]:.5g} to {x[-1]:.5g})")
    return float(np.interp(point, x, y))


def first_crossing(x, y, level, start, falling=True, backward=False):
    """Scale value where y first reaches level, walking from start through the samples."""
    side = x < start if backward else x > start
    order = slice(None, None, -1) if backward else slice(None)
    xs = np.concatenate(([start], x[side][order]))
    ys = np.concatenate(([value_at(x, y, start)], y[side][order]))

    reached = np.flatnonzero(ys <= level if falling else ys >= level)
    if reached.size == 0:
        return None
    k = reached[0]
    if k == 0:
        return float(start)
    return float(xs[k - 1] + (level - ys[k - 1]) * (xs[k] - xs[k - 1]) / (ys[k] - ys[k - 1]))


def log_frequency(frequency):
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    return np.log10(frequency)


def level_db(values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasureError("magnitude is zero at some frequency")
    return 20 * np.log10(magnitude)


def trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


# figures

def half_power_edges(frequency, response):
    """Level at 3 MHz in dB, and the frequencies above and below it where abs(response) is 3 dB lower (None if not reached)."""
    log_f = log_frequency(frequency)
    gain_db = level_db(response)
    reference = math.log10(REFERENCE_HZ)

    reference_db = value_at(log_f, gain_db, reference)
    target_db = reference_db - HALF_POWER_DB
    upper = first_crossing(log_f, gain_db, target_db, reference)
    lower = first_crossing(log_f, gain_db, target_db, reference, backward=True)
    return reference_db, None if upper is None else 10 ** upper, None if lower is None else 10 ** lower


def measure_ac(table):
    reference_db, upper, lower = half_power_edges(table[:, 0], table[:, 1] + 1j * table[:, 2])
    if upper is None:
        raise MeasureError("abs(zt) does not fall by 3 dB above 3 MHz within the data")
    if lower is None:
        raise MeasureError("abs(zt) does not fall by 3 dB below 3 MHz within the data")

    return {
        "zt_kohm": 10 ** (reference_db / 20) / 1e3,
        "bw_mhz": upper / 1e6,
        "f_low_khz": lower / 1e3,
    }


def measure_loop(table):
    log_f = log_frequency(table[:, 0])
    gain = table[:, 1] + 1j * table[:, 2]
    gain_db = level_db(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain phase at the lowest frequency is {phase[0]:.1f} deg, "
                           "more than 90 deg from 0 (feedback sign?)")

    # downward crossings of 0 dB
    crossings = []
    for k in np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0)):
        fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        log_ugf = log_f[k] + fraction * (log_f[k + 1] - log_f[k])
        margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
        # a phase that climbs (open-loop poles in the right half plane) reads as its negative turn
        margin = (margin + 180) % 360 - 180
        crossings.append((margin, log_ugf))
    if not crossings:
        raise MeasureError("abs(T) never falls through 1 within the data")

    margin, log_ugf = min(crossings)
    return {"pm_deg": margin, "ugf_mhz": 10 ** log_ugf / 1e6, "a0_db": float(gain_db[0])}


def leading_edge(time, out, start, width):
    # widen the window by a hair so samples printed on its edges survive rounding
    slack = 1e-6 * BASELINE_S
    window = (time >= start - BASELINE_S - slack) & (time <= start + slack)
    if not window.any():
        raise MeasureError(f"no samples in the baseline window before {start:.5g} s")
    if time[-1] < start + max(width, AMPLITUDE_S):
        raise MeasureError(f"record ends at {time[-1]:.5g} s, before the pulse does")

    baseline = float(np.mean(out[window]))
    amplitude = baseline - value_at(time, out, start + AMPLITUDE_S)
    if amplitude <= 0:
        raise MeasureError(f"amplitude is {1e3 * amplitude:.4g} mV, the echo must be a negative-going pulse")

    t10 = first_crossing(time, out, baseline - 0.1 * amplitude, start)
    t90 = first_crossing(time, out, baseline - 0.9 * amplitude, start)
    if t10 is None or t90 is None:
        raise MeasureError("output does not cross the 10% and 90% levels")
    return window, baseline, amplitude, t90 - t10


def measure_pulse(table, start, width=100e-9):
    time, out, tiao, tail_vsd, load_vsd, *mirror = table.T
    if width <= 0:
        raise MeasureError("pulse width must be positive")

    window, baseline, amplitude, rise = leading_edge(time, out, start, width)
    late = baseline - value_at(time, out, start + width)
    vq = float(np.mean(tiao[window]))

    # rest window onwards, so the settling at time zero is left out
    settled = time >= time[window][0]
    return {
        "baseline": baseline,
        "amplitude_mv": 1e3 * amplitude,
        "rise_ns": 1e9 * rise,
        "droop_pct": 100 * (amplitude - late) / amplitude,
        "vq_v": vq,
        "tail_vsd_v": float(tail_vsd.min()),
        "load_vsd_v": float(load_vsd.min()),
        "out_min_v": float(out.min()),
        "offset_mv": 1e3 * (baseline - vq),
        "mirror_margin_mv": 1e3 * float(np.min(np.array(mirror)[:, settled])),
    }


def measure_compare(split, conventional, start):
    rises = []
    for name, table in (("split", split), ("conventional", conventional)):
        time, out = table.T
        try:
            rises.append(leading_edge(time, out, start, AMPLITUDE_S)[3])
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    split_rise, conventional_rise = rises
    return {
        "rise_split_ns": 1e9 * split_rise,
        "rise_conventional_ns": 1e9 * conventional_rise,
        "rise_gain_pct": 100 * (1 - split_rise / conventional_rise),
    }


def measure_noise(table):
    frequency, density = table.T
    low, high = NOISE_BAND_HZ
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"data from {frequency[0]:.5g} to {frequency[-1]:.5g} Hz does not cover 1 to 50 MHz")
    if np.any(density <= 0):
        raise MeasureError("noise density must be positive")

    log_f = log_frequency(frequency)
    log_density = np.log10(density)
    edges = [10 ** value_at(log_f, log_density, math.log10(edge)) for edge in (low, high)]

    inside = (frequency > low) & (frequency < high)
    band = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([edges[0] ** 2], density[inside] ** 2, [edges[1] ** 2]))
    return {"in_parthz": 1e12 * math.sqrt(trapezoid(band, power) / (high - low))}


def band_peak(frequency, gain, band):
    low, high = band
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"data from {frequency[0]:.5g} to {frequency[-1]:.5g} Hz "
                           f"does not cover {low / 1e6:g} to {high / 1e6:g} MHz")

    log_f = log_frequency(frequency)
    gain_db = level_db(gain)
    edges = [value_at(log_f, gain_db, math.log10(edge)) for edge in band]

    inside = (frequency > low) & (frequency < high)
    band_f = np.concatenate(([low], frequency[inside], [high]))
    band_db = np.concatenate(([edges[0]], gain_db[inside], [edges[1]]))
    k = int(np.argmax(band_db))
    return float(band_db[k]), float(band_f[k])


def step_excursion(time, out, vdd):
    step = vdd[-1] - vdd[0]
    if abs(step) < STEP_LEAST_V:
        raise MeasureError(f"no supply step in v(vdd), which moves {1e3 * step:.4g} mV over the record")

    # the step starts at the last sample before v(vdd) leaves its starting value
    k = int(np.flatnonzero(np.abs(vdd - vdd[0]) > STEP_EDGE_FRACTION * abs(step))[0]) - 1
    if k < 1:
        raise MeasureError("the supply steps at the start of the record, with no settled output before it")
    baseline = out[k]

    excursion = np.abs(out[k:] - baseline)
    peak = int(np.argmax(excursion))
    if peak == excursion.size - 1:
        raise MeasureError("v(out) is still moving away from its baseline at the end of the record")

    drift = float(np.max(np.abs(out[:k] - baseline)))
    if drift > SETTLED_FRACTION * excursion[peak]:
        raise MeasureError(f"v(out) moves {1e3 * drift:.4g} mV before the supply step, "
                           "more than a tenth of the excursion, so the chain has not settled")
    return float(excursion[peak])


def measure_psr(gains, step):
    frequency = gains[:, 0]
    supply = gains[:, 1] + 1j * gains[:, 2]
    cathode = gains[:, 3] + 1j * gains[:, 4]
    peak_db, peak_hz = band_peak(frequency, supply, SUPPLY_BAND_HZ)
    cathode_db, _ = band_peak(frequency, cathode, SUPPLY_BAND_HZ)

    time, out, vdd = step.T
    return {
        "peak_gain_db": peak_db,
        "peak_freq_mhz": peak_hz / 1e6,
        "cathode_gain_db": cathode_db,
        "step_excursion_mv": 1e3 * step_excursion(time, out, vdd),
    }


def settle_time(table, current, supply):
    time, vdd, iref = table.T
    ready = first_crossing(time, vdd, SUPPLY_FRACTION * supply, time[0], falling=False)
    if ready is None:
        raise MeasureError(f"vdd never reaches {SUPPLY_FRACTION * supply:.5g} V")

    band = CURRENT_BAND * abs(current)
    outside = np.abs(iref - current) > band
    if outside[-1]:
        raise MeasureError("iref is still outside the 2% band at the end of the record")
    if not outside.any():
        return 0.0

    k = np.flatnonzero(outside)[-1]
    edge = current + band if iref[k] > current else current - band
    leave = time[k] + (edge - iref[k]) * (time[k + 1] - time[k]) / (iref[k + 1] - iref[k])
    return max(0.0, float(leave - ready))


def startup_stem(name, prefix="startup_"):
    stem = Path(name).name
    if stem.startswith(prefix):
        stem = stem[len(prefix):]
    if stem.endswith(".dat"):
        stem = stem[:-len(".dat")]
    return stem


def measure_startup(tables, current, supply):
    if current == 0:
        raise MeasureError("operating-point current is zero")
    if supply <= 0:
        raise MeasureError("supply voltage must be positive")

    settle = {}
    for stem, table in tables.items():
        try:
            settle[stem] = settle_time(table, current, supply)
        except MeasureError as error:
            raise MeasureError(f"{stem}: {error}") from None

    figures = {"settle_us": 1e6 * max(settle.values())}
    figures.update({f"settle_{stem}_us": 1e6 * value for stem, value in settle.items()})
    return figures


def bias_operating_point(table):
    """Currents at the end of the long run, which must have stopped moving over its last part."""
    time = table[:, 0]
    final = table[-1, 1:]
    tail = table[time >= time[-1] - OP_TAIL_FRACTION * (time[-1] - time[0]), 1:]
    drift = np.max(np.abs(tail - final), axis=0)
    for name, value, moved in zip(BIAS_LINES, final, drift):
        if value == 0:
            raise MeasureError(f"{name} is zero at the operating point")
        if moved > OP_DRIFT_FRACTION * abs(value):
            raise MeasureError(f"{name} still moves by {100 * moved / abs(value):.3g}% at the end of the operating-point run")
    return final


def measure_bias_startup(tables, point, supply):
    if supply <= 0:
        raise MeasureError("supply voltage must be positive")
    if len(point) != len(BIAS_LINES):
        raise MeasureError(f"{len(point)} operating-point currents, expected {len(BIAS_LINES)}")

    settle = {}
    lines = {label: 0.0 for label in BIAS_LINES.values()}
    for stem, table in tables.items():
        time, vdd = table[:, 0], table[:, 1]
        times = []
        for k, (name, label) in enumerate(BIAS_LINES.items()):
            try:
                value = settle_time(np.column_stack((time, vdd, table[:, 2 + k])), point[k], supply)
            except MeasureError as error:
                raise MeasureError(f"{stem}: {name}: {error}") from None
            lines[label] = max(lines[label], value)
            times.append(value)
        settle[stem] = max(times)

    figures = {"settle_us": 1e6 * max(settle.values())}
    figures.update({f"settle_{stem}_us": 1e6 * value for stem, value in settle.items()})
    figures.update({f"settle_{label}_us": 1e6 * value for label, value in lines.items()})
    return figures


def measure_compression(table, starts, width=100e-9):
    """Gain of the pulse with the larger current against the smaller one's, each amplitude over its current."""
    time, out, current = table.T
    if width <= 0:
        raise MeasureError("pulse width must be positive")
    if starts[1] - starts[0] < width + BASELINE_S:
        raise MeasureError(f"the second pulse at {starts[1]:.5g} s must start after the first at {starts[0]:.5g} s, "
                           "with its baseline clear of it")
    pulses = []
    for start in starts:
        try:
            _, baseline, amplitude, _ = leading_edge(time, out, start, width)
            level = value_at(time, current, start + AMPLITUDE_S)
        except MeasureError as error:
            raise MeasureError(f"pulse at {start:.5g} s: {error}") from None
        if level <= 0:
            raise MeasureError(f"pulse at {start:.5g} s: photocurrent is {1e6 * level:.4g} uA, it must be positive")
        pulses.append((level, amplitude, baseline))

    (small, small_amplitude, _), (large, large_amplitude, _) = sorted(pulses)
    if large == small:
        raise MeasureError(f"both pulses carry {1e6 * small:.4g} uA, they must differ")
    # a compressed pulse grows with its headroom, so the earlier pulse's tail must not lift the later baseline
    shift = pulses[1][2] - pulses[0][2]
    if abs(shift) > BASELINE_SHIFT_FRACTION * large_amplitude:
        raise MeasureError(f"the baseline moves {1e3 * shift:.4g} mV from the first pulse to the second, more than "
                           f"{100 * BASELINE_SHIFT_FRACTION:g}% of {1e3 * large_amplitude:.4g} mV, so the first "
                           "pulse's tail has not died away")
    return {
        "amplitude_small_mv": 1e3 * small_amplitude,
        "amplitude_large_mv": 1e3 * large_amplitude,
        "compression_db": 20 * math.log10((large_amplitude / large) / (small_amplitude / small)),
        "baseline_shift_mv": 1e3 * shift,
    }


def window_mean(time, out, end):
    """Mean of out over the BASELINE_S before end, on straight lines between the samples, which may be sparse."""
    start = end - BASELINE_S
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([value_at(time, out, start)], out[inside], [value_at(time, out, end)]))
    return trapezoid(t, v) / BASELINE_S


def settled_after(time, out, rest, start, stop, band=SETTLE_BAND_V, name="v(out)"):
    """Time from which out stays within band of rest, searched from start to stop; start if it never leaves."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], out[inside]
    if t.size < 2:
        raise MeasureError(f"fewer than two samples from {start:.5g} to {stop:.5g} s")
    outside = np.abs(v - rest) > band
    if outside[-1]:
        raise MeasureError(f"{name} is {1e3 * (v[-1] - rest):.4g} mV from its rest level at {t[-1]:.5g} s, "
                           f"outside the {1e3 * band:g} mV band")
    if not outside.any():
        return float(start)

    k = int(np.flatnonzero(outside)[-1])
    edge = rest + band if v[k] > rest else rest - band
    return float(t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def measure_ambient(table, rest, start, flag):
    """Time from start until TIAO stays within AMBIENT_BAND_V of its rest level and, with flag, SETTLED stays high."""
    time, tiao, settled = table.T
    if not time[0] - 1e-3 * (time[-1] - time[0]) <= start < time[-1]:
        raise MeasureError(f"the event at {start:.5g} s is outside the record, {time[0]:.5g} to {time[-1]:.5g} s")
    done = settled_after(time, tiao, rest, start, time[-1], AMBIENT_BAND_V, "v(xdut.tiao)")
    figures = {"tiao_error_mv": 1e3 * float(tiao[-1] - rest)}
    if flag:
        high = float(settled.max())
        if high < GL_LEAST_V:
            raise MeasureError(f"v(settled) peaks at {1e3 * high:.4g} mV, it never rises")
        above = settled > high / 2
        if not above[-1]:
            raise MeasureError(f"v(settled) is low at the end of the record, {time[-1]:.5g} s")
        falls = np.flatnonzero(~above & (time >= start))
        if falls.size:
            k = int(falls[-1])
            done = max(done, float(time[k + 1]))
    figures["settle_us"] = 1e6 * (done - start)
    return figures


def level_crossings(time, level, name):
    """Times where a logic level crosses halfway between its extremes, with their directions."""
    low, high = float(level.min()), float(level.max())
    if high - low < GL_LEAST_V:
        raise MeasureError(f"{name} swings {1e3 * (high - low):.4g} mV, it never switches")
    middle = (low + high) / 2
    above = level > middle
    changes = np.flatnonzero(above[1:] != above[:-1])
    times = [float(time[k] + (middle - level[k]) * (time[k + 1] - time[k]) / (level[k + 1] - level[k]))
             for k in changes]
    return times, ["rise" if above[k + 1] else "fall" for k in changes], middle


def range_edges(time, gl):
    """Times where v(gl) crosses halfway between its extremes: a rise to the low range, then a fall back."""
    times, directions, _ = level_crossings(time, gl, "v(gl)")
    if directions != ["rise", "fall"]:
        raise MeasureError(f"v(gl) must rise once and then fall once, found {' '.join(directions) or 'neither'}")
    return times


def ready_rise(time, ready, edge):
    """First rise of READY after a GL edge, at which READY must be low."""
    times, directions, middle = level_crossings(time, ready, "v(ready)")
    if value_at(time, ready, edge) > middle:
        raise MeasureError(f"READY is high when GL changes at {edge:.5g} s")
    rises = [t for t, direction in zip(times, directions) if direction == "rise" and t > edge]
    if not rises:
        raise MeasureError(f"READY never rises after the GL edge at {edge:.5g} s")
    return rises[0]


def peak_excursion(time, out, rest, start, stop):
    """Signed departure of out from rest with the largest magnitude between start and stop."""
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise MeasureError(f"no samples between {start:.5g} and {stop:.5g} s")
    departure = out[window] - rest
    return float(departure[np.argmax(np.abs(departure))])


def measure_range_change(table, starts, width=100e-9):
    """Settling of OUT after GL switches to the low range and back, with a pulse before each edge and one at the end,
    READY's rise after each edge, and the ratio of the transimpedances of the two ranges."""
    time, out, gl, ready, current = table.T
    if width <= 0:
        raise MeasureError("pulse width must be positive")
    rise, fall = range_edges(time, gl)
    first, second, third = starts
    if not first + width < rise < second < second + width < fall < third:
        raise MeasureError(f"expected a pulse before the GL rise at {rise:.5g} s, one between it and the "
                           f"GL fall at {fall:.5g} s and one after it, found pulses at "
                           f"{first:.5g}, {second:.5g} and {third:.5g} s")

    figures = {}
    drifts = []
    margins = []
    for name, edge, before, after in (("low", rise, first, second), ("high", fall, second, third)):
        # the earlier pulse's tail must have died away, so OUT just before the edge is its rest level
        check = edge - REST_CHECK_S
        if check - BASELINE_S < before + width:
            raise MeasureError(f"the GL edge at {edge:.5g} s comes less than "
                               f"{1e6 * (REST_CHECK_S + BASELINE_S):g} us after the pulse before it ends")
        rest = window_mean(time, out, edge)
        drift = rest - window_mean(time, out, check)
        if abs(drift) > SETTLE_BAND_V / 4:
            raise MeasureError(f"v(out) drifts {1e3 * drift:.4g} mV over the {1e6 * REST_CHECK_S:g} us before the "
                               f"GL edge at {edge:.5g} s, so the earlier pulse's tail has not died away")
        drifts.append(abs(drift))
        try:
            settled = settled_after(time, out, rest, edge, after - BASELINE_S)
        except MeasureError as error:
            raise MeasureError(f"after the GL edge at {edge:.5g} s: {error}") from None
        ready_at = ready_rise(time, ready, edge)
        figures[f"kick_{name}_mv"] = 1e3 * peak_excursion(time, out, rest, edge, after - BASELINE_S)
        figures[f"settle_{name}_us"] = 1e6 * (settled - edge)
        figures[f"ready_{name}_us"] = 1e6 * (ready_at - edge)
        margins.append(ready_at - settled)
    figures["range_settle_us"] = max(figures["settle_low_us"], figures["settle_high_us"])
    figures["ready_margin_us"] = 1e6 * min(margins)
    figures["rest_drift_mv"] = 1e3 * max(drifts)

    gains = {}
    for name, start in (("high", first), ("low", second), ("return", third)):
        try:
            amplitude = leading_edge(time, out, start, width)[2]
        except MeasureError as error:
            raise MeasureError(f"pulse at {start:.5g} s: {error}") from None
        level = value_at(time, current, start + AMPLITUDE_S)
        if level <= 0:
            raise MeasureError(f"pulse at {start:.5g} s: photocurrent is {1e6 * level:.4g} uA, it must be positive")
        figures[f"amplitude_{name}_mv"] = 1e3 * amplitude
        gains[name] = amplitude / level
    figures["range_ratio"] = gains["high"] / gains["low"]
    return figures


def measure_powerup(table, rest):
    """Time from the start of the supply ramp (time 0) after which OUT stays within the band around rest."""
    time, out, vdd = table.T
    if vdd[-1] <= 0:
        raise MeasureError(f"v(vdd) ends at {vdd[-1]:.5g} V, it must be positive")
    if vdd[0] > SUPPLY_OFF_FRACTION * vdd[-1]:
        raise MeasureError(f"v(vdd) starts at {vdd[0]:.5g} V, the record must start with the supply off")
    return {"powerup_us": 1e6 * settled_after(time, out, rest, time[0], time[-1])}


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def finite_float(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def build_parser():
    common = Parser(add_help=False)
    common.add_argument("--dir", help="run folder with the data files (default: $SIGNOFF_DIR)")

    parser = Parser(prog="measure.py", description="Turn ngspice wrdata files into sign-off figures.")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")
    kinds.add_parser("ac", parents=[common], help="transimpedance and bandwidth")
    kinds.add_parser("loop", parents=[common], help="pre-TIA loop phase margin")
    kinds.add_parser("postloop", parents=[common], help="post-amplifier loop phase margin")
    kinds.add_parser("ambloop", parents=[common], help="ambient loop phase margin")
    kinds.add_parser("noise", parents=[common], help="input-referred noise current")
    kinds.add_parser("psr", parents=[common], help="supply and cathode coupling to the output")

    pulse = kinds.add_parser("pulse", parents=[common], help="photocurrent pulse response")
    pulse.add_argument("--start", type=finite_float, required=True, help="start of the input edge (s)")
    pulse.add_argument("--width", type=finite_float, default=100e-9, help="pulse width (s)")

    compare = kinds.add_parser("compare", parents=[common], help="split against conventional feedback")
    compare.add_argument("--start", type=finite_float, required=True, help="start of the input edge (s)")

    compression = kinds.add_parser("compression", parents=[common], help="low-range gain at two photocurrents")
    compression.add_argument("--start", type=finite_float, nargs=2, required=True, metavar="TIME",
                             help="start of each pulse's input edge (s)")
    compression.add_argument("--width", type=finite_float, default=100e-9, help="pulse width (s)")

    range_change = kinds.add_parser("range_change", parents=[common], help="settling after a change of gain range")
    range_change.add_argument("--start", type=finite_float, nargs=3, required=True, metavar="TIME",
                              help="start of each pulse's input edge (s): high range, low range, high range again")
    range_change.add_argument("--width", type=finite_float, default=100e-9, help="pulse width (s)")

    kinds.add_parser("powerup", parents=[common], help="output settling after the supply ramps from 0 V")

    ambient = kinds.add_parser("ambient", parents=[common], help="TIAO's return to rest under steady light")
    ambient.add_argument("--start", type=finite_float, required=True, help="time of the event (s)")
    ambient.add_argument("--flag", action="store_true", help="also wait for SETTLED to stay high")

    startup = kinds.add_parser("startup", parents=[common], help="bias start-up time")
    startup.add_argument("files", nargs="*", default=["startup_fast.dat", "startup_slow.dat"])
    startup.add_argument("--op", default="startup_op.dat", help="operating-point file")
    startup.add_argument("--vdd", type=finite_float, required=True, help="final supply voltage (V)")

    bias = kinds.add_parser("bias_startup", parents=[common], help="start-up of the bias blocks alone")
    bias.add_argument("files", nargs="*", default=["bias_startup_fast.dat", "bias_startup_slow.dat"])
    bias.add_argument("--op", default="bias_startup_op.dat", help="long run at the full supply")
    bias.add_argument("--vdd", type=finite_float, required=True, help="final supply voltage (V)")
    return parser


def run(argv=None):
    args = build_parser().parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
    folder = Path(folder)

    try:
        if args.kind == "ac":
            figures = measure_ac(read_table(folder / "ac.dat", COLUMNS["ac"], HEADERS["ac"]))
        elif args.kind in ("loop", "postloop"):
            figures = measure_loop(read_table(folder / f"{args.kind}.dat", COLUMNS["loop"], HEADERS["loop"]))
        elif args.kind == "ambloop":
            figures = measure_loop(read_table(folder / "ambloop.dat", COLUMNS["loop"], HEADERS["loop"]))
            figures = {"pm_deg": figures["pm_deg"], "crossover_khz": 1e3 * figures["ugf_mhz"], "a0_db": figures["a0_db"]}
        elif args.kind == "pulse":
            figures = measure_pulse(read_table(folder / "pulse.dat", COLUMNS["pulse"], HEADERS["pulse"]), args.start, args.width)
        elif args.kind == "noise":
            figures = measure_noise(read_table(folder / "noise.dat", COLUMNS["noise"], HEADERS["noise"]))
        elif args.kind == "psr":
            gains = read_table(folder / "psr.dat", COLUMNS["psr"], HEADERS["psr"])
            step = read_table(folder / "psr_step.dat", COLUMNS["psr_step"], HEADERS["psr_step"])
            figures = measure_psr(gains, step)
        elif args.kind == "compare":
            split = read_table(folder / "compare_split.dat", COLUMNS["compare"], HEADERS["compare_split"])
            conventional = read_table(folder / "compare_conv.dat", COLUMNS["compare"], HEADERS["compare_conv"])
            figures = measure_compare(split, conventional, args.start)
        elif args.kind in ("compression", "range_change"):
            table = read_table(folder / f"{args.kind}.dat", COLUMNS[args.kind], HEADERS[args.kind])
            measure_kind = measure_compression if args.kind == "compression" else measure_range_change
            figures = measure_kind(table, args.start, args.width)
        elif args.kind == "powerup":
            table = read_table(folder / "powerup.dat", COLUMNS["powerup"], HEADERS["powerup"])
            figures = measure_powerup(table, read_operating_point(folder / "powerup_op.dat"))
        elif args.kind == "ambient":
            table = read_table(folder / "ambient.dat", COLUMNS["ambient"], HEADERS["ambient"])
            rest = read_operating_point(folder / "ambient_op.dat")
            figures = measure_ambient(table, rest, args.start, args.flag)
        elif args.kind == "bias_startup":
            if len(args.files) < 2:
                raise MeasureError("give two or more start-up files")
            stems = [startup_stem(name, "bias_startup_") for name in args.files]
            if "" in stems or len(set(stems)) != len(stems):
                raise MeasureError("start-up file stems must be distinct and not empty")
            tables = {stem: read_table(folder / name, COLUMNS["bias_startup"], HEADERS["bias_startup"])
                      for stem, name in zip(stems, args.files)}
            point = bias_operating_point(read_table(folder / args.op, COLUMNS["bias_startup_op"], HEADERS["bias_startup_op"]))
            figures = measure_bias_startup(tables, point, args.vdd)
        else:
            if len(args.files) < 2:
                raise MeasureError("give two or more start-up files")
            stems = [startup_stem(name) for name in args.files]
            if "" in stems or len(set(stems)) != len(stems):
                raise MeasureError("start-up file stems must be distinct and not empty")
            tables = {stem: read_table(folder / name, COLUMNS["startup"], HEADERS["startup"]) for stem, name in zip(stems, args.files)}
            current = read_operating_point(folder / args.op)
            figures = measure_startup(tables, current, args.vdd)
    except MeasureError as error:
        raise MeasureError(f"{args.kind}: {error}") from None

    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{args.kind}: {name} is not finite")
    return figures


def main(argv=None):
    try:
        figures = run(argv)
    except MeasureError as error:
        reason = " ".join(str(error).split())
        print(f"measure.py: {reason}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
