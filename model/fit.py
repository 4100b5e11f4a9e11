#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCHES = ROOT / "benches"
TOP = ROOT / "circuits" / "doctia.spice"
MODEL = ROOT / "model" / "doctia_model.sv"
TESTBENCH = ROOT / "model" / "doctia_model_tb.sv"

NETWORK_BAND_HZ = (100e3, 500e6)
POST_LOW_BAND_HZ = (1e3, 1e6)
HIGH_BAND_START_HZ = 1e6
POST_TOP_HZ = 300e6
AMBIENT_REFERENCE_HZ = 1e6
FIT_SPAN = 1.5
CLIP_SLOPE = 0.5
SWEEP_POINTS = 16
MODEL_STEP_S = 20e-12
STEPS_PER_PERIOD = 20
SK_ITERATIONS = 10
LOW = "low_range_"
LOW_RANGE_FOLDER = "low_range"

# block decks and the parameters that fit.py sets in each, the longest first
REST_DECK = "model_rest.sp"
BLOCK_DECKS = {
    REST_DECK: ("low_range",),
    "model_chain.sp": ("low_range",),
    "model_pre.sp": ("low_range",),
    "model_ambient.sp": (),
    "model_post.sp": ("tiao_rest",),
    "model_net.sp": ("low_range", "in_rest", "tiao_rest"),
}
HIGH_RANGE_ONLY = ("model_ambient.sp", "model_post.sp")
RUNS_AT_ONCE = 4


class FitError(Exception):
    pass


# reading

def read_columns(path, names):
    vectors = measure.read_vectors(path, names)
    scale = next(iter(vectors))
    return vectors[scale], {name: vectors[name] for name in names}


def read_row(path, names):
    text = measure.read_text(path)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 or measure.looks_numeric(lines[0][0]):
        raise FitError(f"{Path(path).name}: expected a header and one row")
    header, row = lines
    if len(header) != len(row):
        raise FitError(f"{Path(path).name}: {len(header)} names for {len(row)} values")
    values = dict(zip(header, (measure.parse_number(token, Path(path).name) for token in row)))
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{Path(path).name}: no value for {', '.join(missing)}")
    return values


def band(frequency, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 8:
        raise FitError(f"fewer than 8 points between {low:.3g} and {high:.3g} Hz")
    return inside


# fits

def solve(rows, target, weight):
    """Least squares over complex equations, split into real and imaginary parts."""
    matrix = np.column_stack(rows) * weight[:, None]
    vector = target * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    right = np.concatenate([vector.real, vector.imag])

    # columns span many decades of s, so each is scaled to unit length first
    scale = np.linalg.norm(stacked, axis=0)
    if np.any(scale == 0):
        raise FitError("a fit column is zero")
    solution, *_ = np.linalg.lstsq(stacked / scale, right, rcond=None)
    return solution / scale


def fit_lag(frequency, impedance):
    """Z = R (1 + s tz) / (1 + s tp), returns R, tz, tp."""
    s = 2j * np.pi * frequency
    ones = np.ones_like(s)
    resistance, product, tp = solve([ones, s, -s * impedance], impedance, 1 / np.abs(impedance))
    if resistance <= 0 or product <= 0 or tp <= 0:
        raise FitError(f"feedback network fit is not passive: R {resistance:.4g}, R tz {product:.4g}, tp {tp:.4g}")
    return resistance, product / resistance, tp


def fit_network(frequency, admittance):
    """Y = (1 + s tp) / (R (1 + s tz)) + s C, returns R, tz, tp, C."""
    s = 2j * np.pi * frequency
    resistance, product, sum_term, cross = solve([admittance, s * admittance, -s, -s * s],
                                                 np.ones_like(s), np.ones(len(s)))
    if resistance <= 0 or product <= 0:
        raise FitError(f"feedback network fit is not passive: R {resistance:.4g}, R tz {product:.4g}")
    feedthrough = cross / product
    tp = sum_term - resistance * feedthrough
    # a network without feedthrough fits a C of rounding size and either sign
    if tp <= 0 or feedthrough < -1e-3 * tp / resistance:
        raise FitError(f"feedback network fit is not passive: tp {tp:.4g}, C {feedthrough:.4g}")
    return resistance, product / resistance, tp, max(feedthrough, 0.0)


def fit_network_low(frequency, admittance, tz):
    """Y = (1 + s tp) / (R (1 + s tz)) + s C with tz given, returns R, tp, C."""
    # RL across the network leaves its zero in place and moves only the pole. Left
    # free, the zero and pole nearly cancel and trade places with C.
    s = 2j * np.pi * frequency
    conductance, product, feedthrough = solve([np.ones_like(s), s, s + s * s * tz], admittance * (1 + s * tz),
                                              1 / np.abs(admittance))
    if conductance <= 0 or product <= 0:
        raise FitError(f"low-range feedback network fit is not passive: G {conductance:.4g}, tp / R {product:.4g}")
    # a uniform RC line passes -C/6 between its ends, so the conducting RL gives C either sign
    return 1 / conductance, product / conductance, feedthrough


def fit_rational(frequency, response, numerator, denominator):
    """H = (n0 + n1 s + ...) / (1 + d1 s + ...), by Sanathanan-Koerner iterations of Levy's linear fit."""
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(response)
    previous = np.ones_like(s)
    for _ in range(SK_ITERATIONS):
        rows = [s**k for k in range(numerator + 1)] + [-response * s**k for k in range(1, denominator + 1)]
        solution = solve(rows, response, weight / np.abs(previous))
        zeros = solution[: numerator + 1]
        poles = np.concatenate([[1.0], solution[numerator + 1 :]])
        previous = np.polyval(poles[::-1], s)
    return zeros, poles


def split_poles(poles):
    """A cubic 1 + d1 s + d2 s^2 + d3 s^3 as its pole pair (f0, Q) and one real pole."""
    roots = np.roots(poles[::-1])
    if np.any(roots.real >= 0):
        raise FitError("fitted poles in the right half plane: " + ", ".join(f"{r / 2e6 / math.pi:.4g} MHz" for r in roots))
    complex_roots = roots[np.abs(roots.imag) > 1e-9 * np.abs(roots)]
    if complex_roots.size:
        pair_roots = complex_roots
        single = roots[np.abs(roots.imag) <= 1e-9 * np.abs(roots)]
    else:
        order = np.argsort(np.abs(roots))
        pair_roots, single = roots[order[:2]].real, roots[order[2:]].real
    w0 = math.sqrt(abs(np.prod(pair_roots)))
    q = w0 / abs(np.sum(pair_roots).real)
    return w0 / (2 * math.pi), q, abs(single[0].real) / (2 * math.pi)


def upper_band(frequency, response):
    """From 1 MHz to FIT_SPAN times the frequency where the response has fallen 3 dB under its 3 MHz value."""
    edge = measure.half_power_edges(frequency, response)[1]
    if edge is None:
        raise FitError("the pre-TIA does not fall by 3 dB within the data")
    return band(frequency, HIGH_BAND_START_HZ, FIT_SPAN * edge)


def clip_level(sweep, level, rest, downward=True):
    """Level where the static slope, walking away from the rest point, falls under CLIP_SLOPE of its value there."""
    slope = np.abs(np.gradient(level, sweep))
    start = int(np.argmin(np.abs(sweep - rest)))
    order = np.arange(start, -1, -1) if downward else np.arange(start, len(sweep))
    weak = order[slope[order] < CLIP_SLOPE * slope[start]]
    if weak.size == 0:
        raise FitError("the static transfer does not flatten within the sweep")
    return float(level[weak[0]])


def lag(frequency, tz, tp):
    s = 2j * np.pi * frequency
    return (1 + s * tz) / (1 + s * tp)


def fit_pre(folder, tz, tp):
    """Pre-TIA closed loop divided by the lag, returns R0, f0, Q, the inner pole and the band's top."""
    frequency, columns = read_columns(Path(folder) / "model_zpre.dat", ["zpre"])
    inside = upper_band(frequency, columns["zpre"])
    pre_band = frequency[inside]
    shaped = -columns["zpre"][inside] / lag(pre_band, tz, tp)
    zeros, poles = fit_rational(pre_band, shaped, 0, 3)
    return (zeros[0], *split_poles(poles), pre_band[-1])


def tiao_floor(folder):
    current, columns = read_columns(Path(folder) / "model_dc_pre.dat", ["tiao_dc"])
    return clip_level(current, columns["tiao_dc"], 0, downward=False)


def input_noise(folder):
    """Input noise over the band of the noise bench."""
    frequency, columns = read_columns(Path(folder) / "model_noise.dat", ["inoise_spectrum"])
    return measure.measure_noise(np.column_stack([frequency, columns["inoise_spectrum"].real]))["in_parthz"]


def ambient_corner(frequency, response):
    """High-pass corner of the ambient loop, where abs(response) has fallen 3 dB under its 1 MHz value."""
    log_f = measure.log_frequency(frequency)
    gain_db = measure.level_db(response)
    reference = math.log10(AMBIENT_REFERENCE_HZ)
    target_db = measure.value_at(log_f, gain_db, reference) - measure.HALF_POWER_DB
    corner = measure.first_crossing(log_f, gain_db, target_db, reference, backward=True)
    if corner is None:
        raise FitError("the ambient loop's transimpedance does not fall by 3 dB under 1 MHz within the data")
    return 10 ** corner


def ambient_loop(folder):
    frequency, columns = read_columns(Path(folder) / "model_ambient.dat", ["zamb"])
    return {"ambient_corner_khz": ambient_corner(frequency, columns["zamb"]) / 1e3}


def check_step(*hz):
    fastest = max(hz)
    if fastest * STEPS_PER_PERIOD * MODEL_STEP_S > 1:
        raise FitError(f"a fitted pole at {fastest / 1e6:.4g} MHz is too fast for the model's {MODEL_STEP_S * 1e12:g} ps step")


def fit_blocks(folder):
    folder = Path(folder)
    tiao_rest = read_row(folder / "model_rest.dat", ["tiao_rest"])["tiao_rest"]
    out_rest = read_row(folder / "model_out_rest.dat", ["out_rest"])["out_rest"]

    # feedback network, FB to IN
    # The off low-range branch (RL into SL's drain, beside IN) couples FB to IN
    # through under 1 fF, which a bare lag would fold into its pole and zero.
    frequency, columns = read_columns(folder / "model_net.dat", ["ynet"])
    inside = band(frequency, *NETWORK_BAND_HZ)
    network_ohm, tz, tp, feedthrough = fit_network(frequency[inside], columns["ynet"][inside])

    pre_ohm, pre_hz, pre_q, inner_hz, pre_top_hz = fit_pre(folder, tz, tp)

    # post amplifier: shelf of R7, R8 and CBP, then its poles
    frequency, columns = read_columns(folder / "model_post.dat", ["hpost"])
    post = columns["hpost"]
    inside = band(frequency, *POST_LOW_BAND_HZ)
    post_dc, ta, tb = fit_lag(frequency[inside], post[inside])
    # its poles lie near and above the band, so the span reaches POST_TOP_HZ at least
    inside = band(frequency, HIGH_BAND_START_HZ, max(pre_top_hz, POST_TOP_HZ))
    shaped = post[inside] / lag(frequency[inside], ta, tb) / post_dc
    zeros, poles = fit_rational(frequency[inside], shaped, 0, 3)
    post_gain = zeros[0]
    post_hz, post_q, post_pole_hz = split_poles(poles)

    # clipping from the static transfers
    tiao_min = tiao_floor(folder)
    level, columns = read_columns(folder / "model_dc_post.dat", ["out_dc"])
    out_max = clip_level(level, columns["out_dc"], tiao_rest, downward=False)
    _, columns = read_columns(folder / "model_step_post.dat", ["out_step"])
    out_min = float(columns["out_step"].min())

    noise = input_noise(folder)
    ambient = ambient_loop(folder)

    check_step(1 / (2 * math.pi * tz), 1 / (2 * math.pi * tp), pre_hz, inner_hz, post_hz, post_pole_hz)

    return {
        "network_kohm": network_ohm / 1e3,
        "lag_zero_mhz": 1e-6 / (2 * math.pi * tz),
        "lag_pole_mhz": 1e-6 / (2 * math.pi * tp),
        "network_feedthrough_ff": feedthrough * 1e15,
        "pre_gain_kohm": pre_ohm / 1e3,
        "pre_pair_mhz": pre_hz / 1e6,
        "pre_q": pre_q,
        "pre_inner_mhz": inner_hz / 1e6,
        "post_dc_gain": post_dc * post_gain,
        "shelf_zero_khz": 1e-3 / (2 * math.pi * ta),
        "shelf_pole_khz": 1e-3 / (2 * math.pi * tb),
        "post_pole_mhz": post_pole_hz / 1e6,
        "post_pair_mhz": post_hz / 1e6,
        "post_q": post_q,
        "tiao_rest_v": tiao_rest,
        "tiao_min_v": tiao_min,
        "out_rest_v": out_rest,
        "out_min_v": out_min,
        "out_max_v": out_max,
        "noise_parthz": noise,
        **ambient,
    }


def fit_low_range(folder, high):
    """Low-range set from the block runs with GL high, the zero of the lag taken from the high range."""
    folder = Path(folder)
    tz = 1e-6 / (2 * math.pi * high["lag_zero_mhz"])

    frequency, columns = read_columns(folder / "model_net.dat", ["ynet"])
    inside = band(frequency, *NETWORK_BAND_HZ)
    network_ohm, tp, feedthrough = fit_network_low(frequency[inside], columns["ynet"][inside], tz)

    pre_ohm, pre_hz, pre_q, inner_hz, _ = fit_pre(folder, tz, tp)
    check_step(1 / (2 * math.pi * tz), 1 / (2 * math.pi * tp), pre_hz, inner_hz)

    figures = {
        "network_kohm": network_ohm / 1e3,
        "lag_zero_mhz": high["lag_zero_mhz"],
        "lag_pole_mhz": 1e-6 / (2 * math.pi * tp),
        "network_feedthrough_ff": feedthrough * 1e15,
        "pre_gain_kohm": pre_ohm / 1e3,
        "pre_pair_mhz": pre_hz / 1e6,
        "pre_q": pre_q,
        "pre_inner_mhz": inner_hz / 1e6,
        "tiao_min_v": tiao_floor(folder),
        "noise_parthz": input_noise(folder),
    }
    return {LOW + name: value for name, value in figures.items()}


def transistor_bandwidth(folder):
    """Chain's transimpedance at 3 MHz and its upper -3 dB edge."""
    frequency, columns = read_columns(Path(folder) / "model_chain.dat", ["zchain"])
    reference_db, upper, _ = measure.half_power_edges(frequency, columns["zchain"])
    if upper is None:
        raise FitError("the chain does not fall by 3 dB above 3 MHz within the data")
    return {"zt_kohm": 10 ** (reference_db / 20) / 1e3, "bw_mhz": upper / 1e6}


# model

PARAMETERS = {
    "PRE_GAIN_OHM": ("pre_gain_kohm", 1e3),
    "PRE_PAIR_HZ": ("pre_pair_mhz", 1e6),
    "PRE_Q": ("pre_q", 1),
    "PRE_INNER_HZ": ("pre_inner_mhz", 1e6),
    "LAG_ZERO_HZ": ("lag_zero_mhz", 1e6),
    "LAG_POLE_HZ": ("lag_pole_mhz", 1e6),
    "PRE_GAIN_LOW_OHM": (LOW + "pre_gain_kohm", 1e3),
    "PRE_PAIR_LOW_HZ": (LOW + "pre_pair_mhz", 1e6),
    "PRE_Q_LOW": (LOW + "pre_q", 1),
    "PRE_INNER_LOW_HZ": (LOW + "pre_inner_mhz", 1e6),
    "LAG_ZERO_LOW_HZ": (LOW + "lag_zero_mhz", 1e6),
    "LAG_POLE_LOW_HZ": (LOW + "lag_pole_mhz", 1e6),
    "POST_DC_GAIN": ("post_dc_gain", 1),
    "SHELF_ZERO_HZ": ("shelf_zero_khz", 1e3),
    "SHELF_POLE_HZ": ("shelf_pole_khz", 1e3),
    "POST_POLE_HZ": ("post_pole_mhz", 1e6),
    "POST_PAIR_HZ": ("post_pair_mhz", 1e6),
    "POST_Q": ("post_q", 1),
    "TIAO_REST_V": ("tiao_rest_v", 1),
    "TIAO_MIN_V": ("tiao_min_v", 1),
    "TIAO_MIN_LOW_V": (LOW + "tiao_min_v", 1),
    "OUT_REST_V": ("out_rest_v", 1),
    "OUT_MIN_V": ("out_min_v", 1),
    "OUT_MAX_V": ("out_max_v", 1),
    "NOISE_A_RTHZ": ("noise_parthz", 1e-12),
    "NOISE_LOW_A_RTHZ": (LOW + "noise_parthz", 1e-12),
    "AMBIENT_HZ": ("ambient_corner_khz", 1e3),
}


def parameter_file(figures, corner):
    lines = [f"// fitted at {corner} by model/fit.py from the block runs of benches/model_*.sp, both ranges"]
    for name, (figure, scale) in PARAMETERS.items():
        if figure not in figures:
            raise FitError(f"no fitted {figure} for {name}")
        lines.append(f"localparam real {name} = {figures[figure] * scale:.9g};")
    return "\n".join(lines) + "\n"


def compile_model(folder, parameters):
    folder = Path(folder)
    (folder / "doctia_params.svh").write_text(parameters)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FitError(f"{tool} is not on PATH")
    command = ["iverilog", "-g2012", "-o", str(folder / "model.vvp"), "-I", str(folder), str(MODEL), str(TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return folder / "model.vvp"


def run_model(folder, image, plusargs):
    command = ["vvp", "-n", str(image)] + [f"+{argument}" for argument in plusargs]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "ERROR" in result.stdout:
        raise FitError(f"model run failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def sweep_frequencies(estimate_hz):
    near = np.geomspace(estimate_hz / 1.5, estimate_hz * 1.5, SWEEP_POINTS)
    return np.concatenate([[3e6, 10e6, 20e6], near[near > 20e6]])


def range_plusargs(low_range):
    return ["low_range"] if low_range else []


def model_bandwidth(folder, image, estimate_hz, low_range=False):
    folder = Path(folder)
    frequencies = sweep_frequencies(estimate_hz)
    (folder / "sweep.txt").write_text("".join(f"{f:.9g}\n" for f in frequencies))
    run_model(folder, image, ["mode=sweep", "list=sweep.txt", "result=sweep.dat"] + range_plusargs(low_range))
    frequency, columns = read_columns(folder / "sweep.dat", ["zt"])
    if len(frequency) != len(frequencies):
        raise FitError(f"sweep.dat holds {len(frequency)} of {len(frequencies)} points")
    reference_db, upper, _ = measure.half_power_edges(frequency, columns["zt"])
    if upper is None:
        raise FitError("the model does not fall by 3 dB within the sweep")
    return {"zt_model_kohm": 10 ** (reference_db / 20) / 1e3, "bw_model_mhz": upper / 1e6}


def hold_plusargs(hold_from_s):
    return [] if hold_from_s is None else [f"hold_from={hold_from_s:.9g}"]


def model_pulses(folder, image, amplitudes, noise=False, low_range=False, hold_from_s=None):
    """OUT and TIAO of the model for photocurrent pulses of the given amplitudes, as (time, out, tiao) each."""
    folder = Path(folder)
    (folder / "pulses.txt").write_text("".join(f"{a:.9g}\n" for a in amplitudes))
    plusargs = ["mode=pulse", "list=pulses.txt", "result=pulses.dat"] + (["noise"] if noise else [])
    run_model(folder, image, plusargs + range_plusargs(low_range) + hold_plusargs(hold_from_s))
    return read_pulses(folder / "pulses.dat", len(amplitudes))


def model_steps(folder, image, amplitudes, span_s, hold_from_s=None, low_range=False):
    """OUT and TIAO of the model after steps of ambient current from 0 at the record's start, as (time, out, tiao) each."""
    folder = Path(folder)
    (folder / "steps.txt").write_text("".join(f"{a:.9g}\n" for a in amplitudes))
    plusargs = ["mode=step", "list=steps.txt", "result=steps.dat", f"span={span_s:.9g}"]
    run_model(folder, image, plusargs + range_plusargs(low_range) + hold_plusargs(hold_from_s))
    return read_pulses(folder / "steps.dat", len(amplitudes), "step")


def read_pulses(path, count, kind="pulse"):
    lines = [(number, line.split()) for number, line in enumerate(measure.read_text(path).splitlines(), 1) if line.strip()]
    if not lines or lines[0][1] != [kind, "time", "out", "tiao"]:
        raise FitError(f"{Path(path).name}: header must be '{kind} time out tiao'")
    rows = []
    for number, tokens in lines[1:]:
        where = f"{Path(path).name} line {number}"
        if len(tokens) != 4:
            raise FitError(f"{where}: expected 4 columns, found {len(tokens)}")
        rows.append([measure.parse_number(token, where) for token in tokens])
    table = np.array(rows).reshape(-1, 4)

    records = []
    for index in range(count):
        record = table[table[:, 0] == index]
        if len(record) < 3:
            raise FitError(f"{Path(path).name}: no record for {kind} {index}")
        if np.any(np.diff(record[:, 1]) <= 0):
            raise FitError(f"{Path(path).name}: time does not increase in {kind} {index}")
        records.append((record[:, 1], record[:, 2], record[:, 3]))
    if len(table) != sum(len(record[0]) for record in records):
        raise FitError(f"{Path(path).name}: rows for {kind}s beyond the {count} asked for")
    return records


# block runs

def block_deck(header, netlist, deck):
    top = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    body = Path(deck).read_text().splitlines()
    if len(body) < 2 or not body[1].lower().startswith(".include"):
        raise FitError(f"{Path(deck).name}: the second line must be its .include")
    return "\n".join([body[0], f".include {header}", f".include {netlist}", *top, *body[2:]]) + "\n"


def set_parameters(text, values, name):
    """The deck with each parameter's line set to its value; each needs a '.param NAME=VALUE' line of its own."""
    for parameter, value in values.items():
        pattern = rf"^\.param {re.escape(parameter)}=\S+$"
        if len(re.findall(pattern, text, flags=re.MULTILINE)) != 1:
            raise FitError(f"{name}: needs exactly one '.param {parameter}=' line")
        text = re.sub(pattern, f".param {parameter}={value:.9g}", text, flags=re.MULTILINE)
    return text


def write_deck(folder, deck, header, netlist, values):
    """The bench deck in the run folder, with the parameters that BLOCK_DECKS names for it taken from values."""
    text = block_deck(header, netlist, BENCHES / deck)
    taken = {name: values[name] for name in BLOCK_DECKS[deck]}
    (Path(folder) / deck).write_text(set_parameters(text, taken, deck))


def run_spice(folder, deck, log):
    if shutil.which("ngspice") is None:
        raise FitError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (Path(folder) / log).write_text(text)
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise FitError(f"ngspice failed on {deck}: " + ("; ".join(errors[:3]) or f"exit {result.returncode}"))


def run_all(tasks):
    """Run each (function, arguments) task, RUNS_AT_ONCE at a time, and return their results in order."""
    # every task runs to its end before the first failure is raised, so no
    # simulator is left running behind the error
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
    failures = [future.exception() for future in futures if future.exception() is not None]
    if failures:
        raise failures[0]
    return [future.result() for future in futures]


def range_decks(low_range):
    """Block decks of one range after its rest levels."""
    return [deck for deck in BLOCK_DECKS if deck != REST_DECK and not (low_range and deck in HIGH_RANGE_ONLY)]


def run_apart(folder, deck):
    """Run a deck written in folder in a folder of its own under it, one run a folder, and bring its data files up."""
    folder = Path(folder)
    own = folder / Path(deck).stem
    if own.exists():
        shutil.rmtree(own)
    own.mkdir()
    shutil.move(folder / deck, own / deck)
    run_spice(own, deck, Path(deck).stem + ".log")
    for data in own.glob("*.dat"):
        shutil.move(data, folder / data.name)


def spice_task(folder, deck):
    return run_apart, (folder, deck)


def run_blocks(folders, header, netlist):
    """Block runs of the ranges, given as folder to low_range: the rest levels first, then every block deck."""
    for folder in folders:
        Path(folder).mkdir(exist_ok=True)
        for stale in Path(folder).glob("model_*.dat"):
            stale.unlink()

    for folder, low_range in folders.items():
        write_deck(folder, REST_DECK, header, netlist, {"low_range": int(low_range)})
    run_all([spice_task(folder, REST_DECK) for folder in folders])

    runs = []
    for folder, low_range in folders.items():
        rest = read_row(Path(folder) / "model_rest.dat", ["in_rest", "tiao_rest"])
        values = {"low_range": int(low_range), **rest}
        for deck in range_decks(low_range):
            write_deck(folder, deck, header, netlist, values)
            runs.append((folder, deck))

    # the longest decks of both ranges start first
    order = list(BLOCK_DECKS)
    runs.sort(key=lambda run: order.index(run[1]))
    run_all([spice_task(folder, deck) for folder, deck in runs])


def compare(folder, image, low_range=False):
    """Model bandwidth against the chain's, keyed without the range prefix."""
    chain = transistor_bandwidth(folder)
    model = model_bandwidth(folder, image, chain["bw_mhz"] * 1e6, low_range)
    return {
        **model,
        "bw_transistor_mhz": chain["bw_mhz"],
        "zt_transistor_kohm": chain["zt_kohm"],
        "bw_error_pct": 100 * abs(model["bw_model_mhz"] - chain["bw_mhz"]) / chain["bw_mhz"],
    }


def fit_corner(folder, header, netlist, corner):
    # The low range runs the same decks with GL high in a folder of its own, so the
    # block files of the two ranges never mix.
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    low_folder = folder / LOW_RANGE_FOLDER
    run_blocks({folder: False, low_folder: True}, header, netlist)

    figures = fit_blocks(folder)
    low = fit_low_range(low_folder, figures)
    image = compile_model(folder, parameter_file({**figures, **low}, corner))

    high_bandwidth, low_bandwidth = run_all([(compare, (folder, image)), (compare, (low_folder, image, True))])
    figures.update(high_bandwidth)
    low.update({LOW + name: value for name, value in low_bandwidth.items()})
    return {**figures, **low}


def build_parser():
    parser = argparse.ArgumentParser(description="fit the behavioural model to block runs at one corner")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell netlists (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner name (default $SIGNOFF_CORNER)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if not all((folder, header, netlist, corner)):
        print("model fit: give --dir, --header, --netlist and --corner or run under signoff", file=sys.stderr)
        return 2

    try:
        figures = fit_corner(folder, header, netlist, corner)
    except (FitError, MeasureError) as error:
        print(f"model fit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model fit: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
