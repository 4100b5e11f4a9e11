import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

FIGURE_LINE = re.compile(r"^[a-z0-9_]+ = [-+]?[0-9.]+(e[-+][0-9]+)?$")


# data files in the deck format

def write_dat(path, names, *vectors):
    header, columns = [], []
    for name, vector in zip(names, vectors):
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            header += [name, name]
            columns += [vector.real, vector.imag]
        else:
            header.append(name)
            columns.append(vector.astype(float))
    lines = [" " + " ".join(f"{name:<14}" for name in header).rstrip()]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_op(path, current):
    path.write_text(" v(ib)          i(vref)\n 7.4812000e-01 " + f"{current: .7e}\n")
    return path


def piecewise(time, corners):
    x, y = zip(*corners)
    return np.interp(time, x, y)


def time_grid(stop, step, corners):
    points = np.concatenate((np.arange(0, stop, step), [x for x, _ in corners if x < stop], [stop]))
    return np.unique(np.round(points / step * 1e3) * step / 1e3)


def bisect(function, low, high):
    f_low = function(low)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return 0.5 * (low + high)


# ac

def tia_response(frequency):
    low_pass = 100e3 / (1 + 1j * frequency / 60e6)
    shelf = (0.1 + 1j * frequency / 20e3) / (1 + 1j * frequency / 20e3)
    return low_pass * shelf


def write_ac(folder, frequency=None):
    frequency = np.logspace(2, 10, 801) if frequency is None else frequency
    return write_dat(folder / "ac.dat", ["frequency", "zt"], frequency, tia_response(frequency))


def test_ac_tia(tmp_path):
    figures = measure.measure_ac(measure.read_table(write_ac(tmp_path), 3))

    reference = abs(tia_response(3e6))
    edge = lambda log_f: abs(tia_response(10 ** log_f)) - reference / math.sqrt(2)
    upper = 10 ** bisect(edge, math.log10(3e6), 10)
    lower = 10 ** bisect(edge, 2, math.log10(3e6))

    assert figures["zt_kohm"] == pytest.approx(reference / 1e3, rel=1e-4)
    assert figures["bw_mhz"] == pytest.approx(upper / 1e6, rel=2e-3)
    assert figures["f_low_khz"] == pytest.approx(lower / 1e3, rel=2e-3)

    # closed-form sanity
    assert figures["zt_kohm"] == pytest.approx(99.87, abs=0.01)
    assert 55 < figures["bw_mhz"] < 65
    assert 18 < figures["f_low_khz"] < 22


def test_ac_no_upper_crossing(tmp_path):
    table = measure.read_table(write_ac(tmp_path, np.logspace(2, 7.5, 300)), 3)
    with pytest.raises(measure.MeasureError, match="above 3 MHz"):
        measure.measure_ac(table)


def test_ac_no_lower_crossing(tmp_path):
    table = measure.read_table(write_ac(tmp_path, np.logspace(5, 10, 300)), 3)
    with pytest.raises(measure.MeasureError, match="below 3 MHz"):
        measure.measure_ac(table)


def test_ac_reference_outside_data(tmp_path):
    table = measure.read_table(write_ac(tmp_path, np.logspace(7, 10, 300)), 3)
    with pytest.raises(measure.MeasureError, match="outside the data"):
        measure.measure_ac(table)


# loop

def two_pole(frequency, a0=1000.0, f1=10e3, f2=20e6):
    return a0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def two_pole_margin(a0=1000.0, f1=10e3, f2=20e6):
    # (1 + x/f1^2)(1 + x/f2^2) = a0^2 with x = f^2
    a, b = f1 ** 2, f2 ** 2
    x = max(np.roots([1 / (a * b), 1 / a + 1 / b, 1 - a0 ** 2]).real)
    ugf = math.sqrt(x)
    return ugf, 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))


def resonant_loop(frequency):
    # one pole at 1 kHz, then a Q = 5 peak at 3 MHz that lifts abs(T) above 1 again
    u = frequency / 3e6
    return 1000 / (1 + 1j * frequency / 1e3) / (1 - u ** 2 + 1j * u / 5)


def write_loop(path, response, frequency=None):
    frequency = np.logspace(0, 10, 1001) if frequency is None else frequency
    return write_dat(path, ["frequency", "t"], frequency, response(frequency))


def test_loop_two_pole(tmp_path):
    figures = measure.measure_loop(measure.read_table(write_loop(tmp_path / "loop.dat", two_pole), 3))
    ugf, margin = two_pole_margin()
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
    assert figures["a0_db"] == pytest.approx(60.0, abs=1e-3)
    assert 60 < figures["pm_deg"] < 75


def test_loop_worst_of_several_crossings(tmp_path):
    frequency = np.logspace(0, 9, 3601)
    table = measure.read_table(write_loop(tmp_path / "loop.dat", resonant_loop, frequency), 3)
    figures = measure.measure_loop(table)

    # analytic crossings, phase kept continuous through the peak
    def phase(f):
        u = f / 3e6
        return -math.degrees(math.atan(f / 1e3)) - math.degrees(math.atan2(u / 5, 1 - u ** 2))

    def level(log_f):
        return 20 * math.log10(abs(resonant_loop(10 ** log_f)))

    grid = np.linspace(0, 9, 9001)
    levels = np.array([level(x) for x in grid])
    falls = np.flatnonzero((levels[:-1] > 0) & (levels[1:] <= 0))
    crossings = [10 ** bisect(level, grid[k], grid[k + 1]) for k in falls]
    assert len(crossings) == 2
    margins = [180 + phase(f) for f in crossings]

    assert margins[1] < 0 < margins[0]
    assert figures["pm_deg"] == pytest.approx(margins[1], abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(crossings[1] / 1e6, rel=2e-3)


def test_loop_rising_phase_reads_negative(tmp_path):
    # 100 / (1 + j f/1 MHz) crosses 0 dB at 99.99 MHz, where this phase is +155 deg
    def rising(f):
        phase = 155 * np.log10(f / 1e3) / 5
        return 100 / np.abs(1 + 1j * f / 1e6) * np.exp(1j * np.radians(phase))

    frequency = np.logspace(3, 9, 1201)
    figures = measure.measure_loop(measure.read_table(write_loop(tmp_path / "loop.dat", rising, frequency), 3))
    assert figures["pm_deg"] == pytest.approx(-25.0, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(99.99, rel=2e-3)


def test_loop_inverted_sign(tmp_path):
    table = measure.read_table(write_loop(tmp_path / "loop.dat", lambda f: -two_pole(f)), 3)
    with pytest.raises(measure.MeasureError, match="feedback sign"):
        measure.measure_loop(table)


def test_loop_no_crossing(tmp_path):
    table = measure.read_table(write_loop(tmp_path / "loop.dat", two_pole, np.logspace(0, 5, 200)), 3)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.measure_loop(table)


# pulse

START = 50e-9
WIDTH = 100e-9
TOP = 0.2 + 0.01 * 20 / 70  # 200 mV at 30 ns and 190 mV at 100 ns


def pulse_corners(polarity=1):
    sag = lambda depth: 0.6 - polarity * depth
    return [(0, 0.9), (20e-9, 0.6), (START, 0.6), (START + 10e-9, sag(TOP)),
            (START + WIDTH, sag(0.19)), (START + WIDTH + 5e-9, 0.6), (250e-9, 0.6)]


def default_mirror(time, out):
    # xm6 starts at -200 mV, a settling dip before the rest window that the figure must skip
    return [0.03 - 0.1 * (0.6 - out), np.full(time.size, 0.02),
            piecewise(time, [(0, -0.2), (10e-9, 0.15), (1, 0.15)]), np.full(time.size, 0.12)]


def write_pulse(folder, polarity=1, stop=250e-9, tiao_rest=0.55, mirror=default_mirror):
    corners = pulse_corners(polarity)
    time = time_grid(stop, 0.1e-9, corners)
    out = piecewise(time, corners)
    tiao = piecewise(time, [(0, 0.4), (25e-9, tiao_rest), (START, tiao_rest), (START + 10e-9, 0.58), (1, 0.58)])
    tail_vsd = 0.35 - 0.5 * (0.6 - out)
    load_vsd = 0.3 - 0.25 * (0.6 - out)
    names = measure.HEADERS["pulse"]
    return write_dat(folder / "pulse.dat", names, time, out, tiao, tail_vsd, load_vsd, *mirror(time, out))


def test_pulse_ramps(tmp_path):
    figures = measure.measure_pulse(measure.read_table(write_pulse(tmp_path), 9), START, WIDTH)
    assert figures["baseline"] == pytest.approx(0.6, abs=1e-6)
    assert figures["amplitude_mv"] == pytest.approx(200.0, rel=1e-5)
    assert figures["rise_ns"] == pytest.approx(0.8 * 0.2 / TOP * 10, rel=1e-5)
    assert figures["droop_pct"] == pytest.approx(5.0, rel=1e-4)
    assert figures["vq_v"] == pytest.approx(0.55, abs=1e-6)
    assert figures["tail_vsd_v"] == pytest.approx(0.35 - 0.5 * TOP, abs=1e-6)
    assert figures["load_vsd_v"] == pytest.approx(0.3 - 0.25 * TOP, abs=1e-6)
    assert figures["out_min_v"] == pytest.approx(0.6 - TOP, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(50.0, abs=1e-3)
    assert figures["mirror_margin_mv"] == pytest.approx(30 - 100 * TOP, abs=1e-3)


def test_pulse_offset_negative(tmp_path):
    figures = measure.measure_pulse(measure.read_table(write_pulse(tmp_path, tiao_rest=0.62), 9), START, WIDTH)
    assert figures["offset_mv"] == pytest.approx(-20.0, abs=1e-3)


def dip_in_pulse(time, out):
    # 15 mV at rest, -12 mV at the bottom of the pulse, against -4 mV throughout
    return [0.015 - 0.027 / TOP * (0.6 - out), np.full(time.size, -0.004),
            np.full(time.size, 0.1), np.full(time.size, 0.2)]


def low_at_rest(time, out):
    # -9 mV before the pulse and 10 mV from its first 10 ns on, against 20 mV that dips to 5 mV
    return [piecewise(time, [(0, -0.009), (START, -0.009), (START + 10e-9, 0.01), (1, 0.01)]),
            0.02 - 0.015 / TOP * (0.6 - out), np.full(time.size, 0.1), np.full(time.size, 0.2)]


@pytest.mark.parametrize("mirror, worst", [(dip_in_pulse, -12.0), (low_at_rest, -9.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_pulse_mirror_worst(tmp_path, mirror, worst, order):
    path = write_pulse(tmp_path, mirror=lambda time, out: mirror(time, out)[::order])
    figures = measure.measure_pulse(measure.read_table(path, 9), START, WIDTH)
    assert figures["mirror_margin_mv"] == pytest.approx(worst, abs=1e-3)


def test_pulse_shorter_width(tmp_path):
    figures = measure.measure_pulse(measure.read_table(write_pulse(tmp_path), 9), START, 65e-9)
    assert figures["droop_pct"] == pytest.approx(2.5, rel=1e-4)


def test_pulse_positive_going_fails(tmp_path):
    table = measure.read_table(write_pulse(tmp_path, polarity=-1), 9)
    with pytest.raises(measure.MeasureError, match="negative-going"):
        measure.measure_pulse(table, START, WIDTH)


def test_pulse_record_too_short(tmp_path):
    table = measure.read_table(write_pulse(tmp_path, stop=START + 80e-9), 9)
    with pytest.raises(measure.MeasureError, match="record ends"):
        measure.measure_pulse(table, START, WIDTH)


def test_pulse_no_baseline_samples(tmp_path):
    table = measure.read_table(write_pulse(tmp_path), 9)
    late = table[table[:, 0] > 40e-9]
    with pytest.raises(measure.MeasureError, match="baseline"):
        measure.measure_pulse(late, 15e-9, WIDTH)


# noise

def write_noise(folder, frequency, density):
    return write_dat(folder / "noise.dat", ["frequency", "inoise_spectrum"], frequency, density)


def test_noise_flat(tmp_path):
    frequency = np.logspace(5, 9, 401)
    table = measure.read_table(write_noise(tmp_path, frequency, np.full(frequency.size, 2e-12)), 2)
    assert measure.measure_noise(table)["in_parthz"] == pytest.approx(2.0, rel=1e-6)


def test_noise_flicker_corner(tmp_path):
    # 1 pA white with a 10 MHz 1/f corner integrates to 1 + (10/49) ln 50 times the white power
    frequency = np.logspace(5, 9, 401)
    density = 1e-12 * np.sqrt(1 + 10e6 / frequency)
    table = measure.read_table(write_noise(tmp_path, frequency, density), 2)
    expected = math.sqrt(1 + 10 / 49 * math.log(50))
    assert measure.measure_noise(table)["in_parthz"] == pytest.approx(expected, rel=1e-3)


def test_noise_band_edges_between_samples(tmp_path):
    # a power law is exact under log-log edge interpolation and its square is linear in f
    frequency = np.array([0.5e6, 2e6, 8e6, 32e6, 64e6, 100e6])
    density = 3e-12 * np.sqrt(frequency / 1e6)
    table = measure.read_table(write_noise(tmp_path, frequency, density), 2)
    power = 9e-24 / 1e6 * (50e6 ** 2 - 1e6 ** 2) / 2
    expected = 1e12 * math.sqrt(power / 49e6)
    assert measure.measure_noise(table)["in_parthz"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("low, high", [(2e6, 1e8), (1e5, 40e6)])
def test_noise_band_not_covered(tmp_path, low, high):
    frequency = np.geomspace(low, high, 50)
    table = measure.read_table(write_noise(tmp_path, frequency, np.full(50, 2e-12)), 2)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        measure.measure_noise(table)


# startup

I_OP = 20e-6


def write_startup(path, ramp, current_corners, stop):
    corners = [(0, 0), (ramp, 1.2), (stop, 1.2)]
    time = time_grid(stop, stop / 2000, corners + current_corners)
    vdd = piecewise(time, corners)
    iref = piecewise(time, current_corners)
    return write_dat(path, measure.HEADERS["startup"], time, vdd, iref)


def write_startup_pair(folder):
    # fast: t95 = 0.095 us, iref back inside 2% at 2.6 us
    # slow: t95 = 19 us, iref back inside 2% at 23.2 us
    write_startup(folder / "startup_fast.dat", 0.1e-6,
                  [(0, 0), (0.05e-6, 0), (1e-6, 1.1 * I_OP), (3e-6, I_OP), (40e-6, I_OP)], 40e-6)
    write_startup(folder / "startup_slow.dat", 20e-6,
                  [(0, 0), (5e-6, 0), (20e-6, 1.1 * I_OP), (24e-6, I_OP), (40e-6, I_OP)], 40e-6)
    write_op(folder / "startup_op.dat", I_OP)


def startup_tables(folder, names):
    return {measure.startup_stem(name): measure.read_table(folder / name, 3) for name in names}


@pytest.mark.parametrize("names", [["startup_fast.dat", "startup_slow.dat"],
                                   ["startup_slow.dat", "startup_fast.dat"]])
def test_startup_worst_of_two(tmp_path, names):
    write_startup_pair(tmp_path)
    current = measure.read_operating_point(tmp_path / "startup_op.dat")
    figures = measure.measure_startup(startup_tables(tmp_path, names), current, 1.2)
    assert current == pytest.approx(I_OP)
    assert figures["settle_fast_us"] == pytest.approx(2.6 - 0.095, rel=1e-5)
    assert figures["settle_slow_us"] == pytest.approx(23.2 - 19, rel=1e-5)
    assert figures["settle_us"] == pytest.approx(4.2, rel=1e-5)


def test_startup_settled_before_supply(tmp_path):
    write_startup(tmp_path / "startup_early.dat", 20e-6,
                  [(0, 0), (2e-6, 1.1 * I_OP), (10e-6, I_OP), (40e-6, I_OP)], 40e-6)
    table = measure.read_table(tmp_path / "startup_early.dat", 3)
    assert measure.settle_time(table, I_OP, 1.2) == 0.0


def test_startup_negative_current(tmp_path):
    write_startup(tmp_path / "startup_sink.dat", 0.1e-6,
                  [(0, 0), (1e-6, -1.1 * I_OP), (3e-6, -I_OP), (40e-6, -I_OP)], 40e-6)
    table = measure.read_table(tmp_path / "startup_sink.dat", 3)
    assert measure.settle_time(table, -I_OP, 1.2) == pytest.approx(2.6e-6 - 0.095e-6, rel=1e-5)


def test_startup_never_settles(tmp_path):
    write_startup(tmp_path / "startup_stuck.dat", 0.1e-6,
                  [(0, 0), (1e-6, 0.9 * I_OP), (40e-6, 0.95 * I_OP)], 40e-6)
    table = measure.read_table(tmp_path / "startup_stuck.dat", 3)
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.settle_time(table, I_OP, 1.2)


def test_startup_supply_too_low(tmp_path):
    write_startup_pair(tmp_path)
    table = measure.read_table(tmp_path / "startup_fast.dat", 3)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.settle_time(table, I_OP, 1.32)


def test_startup_stems():
    assert measure.startup_stem("startup_fast.dat") == "fast"
    assert measure.startup_stem("runs/startup_slow.dat") == "slow"
    assert measure.startup_stem("ramp20u.dat") == "ramp20u"


# bias start-up

BIAS_OP = {"iref": 20e-6, "vb0": 22e-6, "vb1": -84e-6, "vb2": -24.6e-6, "vb3": 19.4e-6}
BIAS_STOPS = {"fast": (0.1e-6, 8e-6), "slow": (20e-6, 30e-6)}


def bias_current(value, edge, below):
    # enters the 2% band for good at edge: from 10% over along a line, or up from zero along a line
    if below:
        return [(0, 0), (edge - 0.98e-6, 0), (edge + 0.02e-6, value)]
    return [(0, 0), (edge - 0.8e-6, 1.1 * value), (edge + 0.2e-6, value)]


def write_bias_ramp(folder, stem, edges, below=()):
    ramp, stop = BIAS_STOPS[stem]
    supply = [(0, 0), (ramp, 1.2), (stop, 1.2)]
    shapes = [bias_current(BIAS_OP[line], edges[line], line in below) + [(stop, BIAS_OP[line])] for line in BIAS_OP]
    time = time_grid(stop, stop / 4000, supply + [corner for shape in shapes for corner in shape])
    currents = [piecewise(time, shape) for shape in shapes]
    return write_dat(folder / f"bias_startup_{stem}.dat", measure.HEADERS["bias_startup"],
                     time, piecewise(time, supply), *currents)


def write_bias_op(folder, drift=0.0, scale=None):
    # drift: a line over the last 8 us, the part that must be still
    time = np.linspace(0, 40e-6, 801)
    currents = []
    for line, value in BIAS_OP.items():
        level = value * (scale or {}).get(line, 1.0)
        currents.append(level * (1 + drift * np.clip((time - 32e-6) / 8e-6, 0, 1)))
    return write_dat(folder / "bias_startup_op.dat", measure.HEADERS["bias_startup_op"], time, *currents)


# fast ramp: t95 = 0.095 us, vb1 last at 3 us; slow ramp: t95 = 19 us, vb3 last at 23.5 us
BIAS_SLOW_WORST = ({"iref": 1.5e-6, "vb0": 1.2e-6, "vb1": 3e-6, "vb2": 1.1e-6, "vb3": 1.3e-6},
                   {"iref": 21e-6, "vb0": 20.5e-6, "vb1": 20.2e-6, "vb2": 20.4e-6, "vb3": 23.5e-6})
# fast ramp: iref last at 6 us; slow ramp: vb2 last at 21 us
BIAS_FAST_WORST = ({"iref": 6e-6, "vb0": 1.2e-6, "vb1": 3e-6, "vb2": 1.1e-6, "vb3": 1.3e-6},
                   {"iref": 19.5e-6, "vb0": 20.5e-6, "vb1": 20.2e-6, "vb2": 21e-6, "vb3": 20e-6})


def write_bias_set(folder, edges=BIAS_SLOW_WORST, below=("vb2",)):
    write_bias_ramp(folder, "fast", edges[0], below)
    write_bias_ramp(folder, "slow", edges[1], below)
    write_bias_op(folder)


def bias_figures(folder, names=("bias_startup_fast.dat", "bias_startup_slow.dat")):
    tables = {measure.startup_stem(name, "bias_startup_"): measure.read_table(folder / name, 7) for name in names}
    point = measure.bias_operating_point(measure.read_table(folder / "bias_startup_op.dat", 6))
    return measure.measure_bias_startup(tables, point, 1.2)


@pytest.mark.parametrize("names", [("bias_startup_fast.dat", "bias_startup_slow.dat"),
                                   ("bias_startup_slow.dat", "bias_startup_fast.dat")])
@pytest.mark.parametrize("edges, expected", [
    (BIAS_SLOW_WORST, {"settle_us": 4.5, "settle_fast_us": 2.905, "settle_slow_us": 4.5, "settle_iref_us": 2.0,
                       "settle_vb0_us": 1.5, "settle_vb1_us": 2.905, "settle_vb2_us": 1.4, "settle_vb3_us": 4.5}),
    (BIAS_FAST_WORST, {"settle_us": 5.905, "settle_fast_us": 5.905, "settle_slow_us": 2.0, "settle_iref_us": 5.905,
                       "settle_vb0_us": 1.5, "settle_vb1_us": 2.905, "settle_vb2_us": 2.0, "settle_vb3_us": 1.205}),
])
def test_bias_startup_worst(tmp_path, names, edges, expected):
    write_bias_set(tmp_path, edges)
    figures = bias_figures(tmp_path, names)
    assert figures == {name: pytest.approx(value, rel=1e-5) for name, value in expected.items()}


@pytest.mark.parametrize("below", [(), tuple(BIAS_OP)])
def test_bias_startup_either_edge(tmp_path, below):
    write_bias_set(tmp_path, below=below)
    assert bias_figures(tmp_path)["settle_us"] == pytest.approx(4.5, rel=1e-5)


def test_bias_startup_operating_point(tmp_path):
    point = measure.bias_operating_point(measure.read_table(write_bias_op(tmp_path, drift=0.0015), 6))
    assert list(point) == pytest.approx([1.0015 * value for value in BIAS_OP.values()], rel=1e-6)


@pytest.mark.parametrize("options, reason", [
    ({"drift": 0.003}, "i(vsense) still moves by"),
    ({"drift": -0.003}, "i(vsense) still moves by"),
    ({"scale": {"vb2": 0.0}}, "i(vp2) is zero"),
])
def test_bias_startup_operating_point_rejects(tmp_path, options, reason):
    with pytest.raises(measure.MeasureError, match=re.escape(reason)):
        measure.bias_operating_point(measure.read_table(write_bias_op(tmp_path, **options), 6))


def test_bias_startup_line_never_settles(tmp_path):
    write_bias_set(tmp_path)
    write_bias_op(tmp_path, scale={"vb1": 1.03})
    with pytest.raises(measure.MeasureError, match=re.escape("fast: i(vp1): iref is still outside")):
        bias_figures(tmp_path)


def test_bias_startup_supply_too_low(tmp_path):
    write_bias_set(tmp_path)
    tables = {"fast": measure.read_table(tmp_path / "bias_startup_fast.dat", 7)}
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.measure_bias_startup(tables, list(BIAS_OP.values()), 1.32)


# compression

COMPRESSION_STOP = 800e-9


def write_compression(folder, pulses, shift=0.0, stop=COMPRESSION_STOP):
    """pulses: (start, current, depth) in time order; the baseline moves by shift after the first pulse."""
    level = 0.4
    out_corners = [(0, level)]
    current_corners = [(0, 0)]
    for k, (start, current, depth) in enumerate(pulses):
        out_corners += [(start, level), (start + 10e-9, level - depth), (start + WIDTH, level - depth),
                        (start + WIDTH + 5e-9, level)]
        current_corners += [(start, 0), (start + 4e-9, current), (start + WIDTH, current), (start + WIDTH + 4e-9, 0)]
        if k == 0:
            level += shift
            out_corners.append((start + WIDTH + 100e-9, level))
    out_corners.append((stop, level))
    current_corners.append((stop, 0))
    time = time_grid(stop, 0.5e-9, out_corners + current_corners)
    return write_dat(folder / "compression.dat", measure.HEADERS["compression"], time,
                     piecewise(time, out_corners), piecewise(time, current_corners))


COMPRESSION_STARTS = (50e-9, 650e-9)


def compression_figures(folder, pulses, shift=0.0):
    table = measure.read_table(write_compression(folder, pulses, shift), 3)
    return measure.measure_compression(table, COMPRESSION_STARTS, WIDTH)


@pytest.mark.parametrize("currents, depths", [((8e-6, 16e-6), (0.2, 0.36)), ((16e-6, 8e-6), (0.36, 0.2))])
def test_compression_known(tmp_path, currents, depths):
    # 360 mV for 16 uA against 200 mV for 8 uA is 0.9 times linear, in either order
    pulses = list(zip(COMPRESSION_STARTS, currents, depths))
    figures = compression_figures(tmp_path, pulses)
    assert figures["amplitude_small_mv"] == pytest.approx(200.0, rel=1e-6)
    assert figures["amplitude_large_mv"] == pytest.approx(360.0, rel=1e-6)
    assert figures["compression_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-5)
    assert figures["baseline_shift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_compression_expansion_is_positive(tmp_path):
    figures = compression_figures(tmp_path, [(50e-9, 8e-6, 0.2), (650e-9, 16e-6, 0.44)])
    assert figures["compression_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-5)


@pytest.mark.parametrize("shift", [1e-3, -1e-3])
def test_compression_baseline_shift(tmp_path, shift):
    figures = compression_figures(tmp_path, [(50e-9, 8e-6, 0.2), (650e-9, 16e-6, 0.36)], shift)
    assert figures["baseline_shift_mv"] == pytest.approx(1e3 * shift, abs=1e-6)
    assert figures["compression_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-5)


@pytest.mark.parametrize("pulses, shift, reason", [
    ([(50e-9, 8e-6, 0.2), (650e-9, 16e-6, 0.36)], 3e-3, "tail has not died away"),
    ([(50e-9, 8e-6, 0.2), (650e-9, 8e-6, 0.36)], 0.0, "must differ"),
    ([(50e-9, 8e-6, 0.2), (650e-9, 0.0, 0.36)], 0.0, "must be positive"),
    ([(50e-9, 8e-6, 0.2), (650e-9, 16e-6, -0.36)], 0.0, "negative-going"),
])
def test_compression_rejects(tmp_path, pulses, shift, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        compression_figures(tmp_path, pulses, shift)


@pytest.mark.parametrize("starts", [(650e-9, 50e-9), (50e-9, 150e-9)])
def test_compression_pulse_order(tmp_path, starts):
    table = measure.read_table(write_compression(tmp_path, [(50e-9, 8e-6, 0.2), (650e-9, 16e-6, 0.36)]), 3)
    with pytest.raises(measure.MeasureError, match="must start after the first"):
        measure.measure_compression(table, starts, WIDTH)


# range change

RISE_EDGE = 5.2005e-6
FALL_EDGE = 13.3005e-6
RANGE_STARTS = (50e-9, 8.2e-6, 16.3e-6)
RANGE_DEPTHS = (0.19, 0.2, 0.18)
RANGE_STOP = 16.5e-6
SLOW_TAIL = (12e-3, 1.2e-6)  # back within 4 mV 5 ns + 2/3 x 1.2 us after the edge
FAST_TAIL = (-10e-3, 0.5e-6)  # back within 4 mV 5 ns + 0.6 x 0.5 us after the edge


def edge_tail(time, edge, tail, glitch=-0.2):
    # a 200 mV glitch for a few ns, then a straight line from the tail's start to the rest level
    start, span = tail
    return piecewise(time, [(0, 0), (edge, 0), (edge + 1e-9, glitch), (edge + 5e-9, start),
                            (edge + 5e-9 + span, 0), (1, 0)])


def drift_before(time, edge, rate):
    # rate in V/s over the 3 us before the edge, then held
    return piecewise(time, [(0, 0), (edge - 3e-6, 0), (edge, 3e-6 * rate), (1, 3e-6 * rate)])


def gl_steps(low=0.0, high=1.2):
    return [(0, low), (RISE_EDGE - 0.5e-9, low), (RISE_EDGE + 0.5e-9, high),
            (FALL_EDGE - 0.5e-9, high), (FALL_EDGE + 0.5e-9, low), (RANGE_STOP, low)]


RANGE_CURRENTS = (2e-6, 8e-6, 2e-6)
READY_DELAYS = (2e-6, 2e-6)


def ready_steps(delays=READY_DELAYS, high=1.2):
    # READY falls 20 ns before each GL edge and rises the given time after it
    corners = [(0, high)]
    for edge, delay in zip((RISE_EDGE, FALL_EDGE), delays):
        corners += [(edge - 20.5e-9, high), (edge - 19.5e-9, 0), (edge + delay - 0.5e-9, 0),
                    (edge + delay + 0.5e-9, high)]
    return corners + [(RANGE_STOP, high)]


def write_range_change(folder, low_tail=SLOW_TAIL, high_tail=FAST_TAIL, drifts=(0.0, 0.0), gl=None, ready=None,
                       currents=RANGE_CURRENTS, glitches=(-0.2, -0.2)):
    gl = gl_steps() if gl is None else gl
    ready = ready_steps() if ready is None else ready
    pulse_corners = [(0, 0)]
    current_corners = [(0, 0)]
    for start, depth, current in zip(RANGE_STARTS, RANGE_DEPTHS, currents):
        pulse_corners += [(start, 0), (start + 10e-9, -depth), (start + WIDTH, -depth), (start + WIDTH + 5e-9, 0)]
        current_corners += [(start, 0), (start + 4e-9, current), (start + WIDTH, current), (start + WIDTH + 4e-9, 0)]
    tail_corners = [(edge + dt, 0) for edge in (RISE_EDGE, FALL_EDGE) for dt in (-3e-6, 0, 1e-9, 5e-9)]
    spans = [(RISE_EDGE + 5e-9 + low_tail[1], 0), (FALL_EDGE + 5e-9 + high_tail[1], 0)]
    time = time_grid(RANGE_STOP, 5e-9, pulse_corners + current_corners + tail_corners + spans + gl + ready)
    out = (0.4 + piecewise(time, pulse_corners) + edge_tail(time, RISE_EDGE, low_tail, glitches[0])
           + edge_tail(time, FALL_EDGE, high_tail, glitches[1]) + drift_before(time, RISE_EDGE, drifts[0])
           + drift_before(time, FALL_EDGE, drifts[1]))
    return write_dat(folder / "range_change.dat", measure.HEADERS["range_change"], time, out, piecewise(time, gl),
                     piecewise(time, ready), piecewise(time, current_corners))


def range_figures(folder, starts=RANGE_STARTS, **options):
    table = measure.read_table(write_range_change(folder, **options), 5)
    return measure.measure_range_change(table, starts, WIDTH)


@pytest.mark.parametrize("low_tail, high_tail, low, high", [
    (SLOW_TAIL, FAST_TAIL, 0.805, 0.305),
    (FAST_TAIL, SLOW_TAIL, 0.305, 0.805),
])
def test_range_change_worst_of_two(tmp_path, low_tail, high_tail, low, high):
    figures = range_figures(tmp_path, low_tail=low_tail, high_tail=high_tail)
    assert figures["settle_low_us"] == pytest.approx(low, abs=1e-6)
    assert figures["settle_high_us"] == pytest.approx(high, abs=1e-6)
    assert figures["range_settle_us"] == pytest.approx(0.805, abs=1e-6)
    assert figures["rest_drift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["amplitude_high_mv"] == pytest.approx(190.0, rel=1e-6)
    assert figures["amplitude_low_mv"] == pytest.approx(200.0, rel=1e-6)
    assert figures["amplitude_return_mv"] == pytest.approx(180.0, rel=1e-6)


@pytest.mark.parametrize("glitches, low, high", [
    ((-0.24, 0.36), -240.0, 360.0),
    ((0.36, -0.24), 360.0, -240.0),
])
def test_range_change_kick_of_each_edge(tmp_path, glitches, low, high):
    # the glitch is the largest departure after each edge, kept with its sign
    figures = range_figures(tmp_path, glitches=glitches)
    assert figures["kick_low_mv"] == pytest.approx(low, abs=1e-6)
    assert figures["kick_high_mv"] == pytest.approx(high, abs=1e-6)


def test_peak_excursion_needs_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(measure.MeasureError, match="no samples"):
        measure.peak_excursion(time, np.zeros(3), 0.0, 5e-9, 6e-9)


def test_range_change_ratio_of_transimpedances(tmp_path):
    # 190 mV for 2 uA against 200 mV for 8 uA
    figures = range_figures(tmp_path)
    assert figures["range_ratio"] == pytest.approx(3.8, rel=1e-6)
    swapped = range_figures(tmp_path, currents=(8e-6, 2e-6, 8e-6))
    assert swapped["range_ratio"] == pytest.approx(0.2375, rel=1e-6)


@pytest.mark.parametrize("delays, low, high, margin", [
    ((2e-6, 0.5e-6), 2.0, 0.5, 0.195),
    ((0.5e-6, 2e-6), 0.5, 2.0, -0.305),
])
def test_range_change_ready_after_settling(tmp_path, delays, low, high, margin):
    # OUT settles 0.805 us after the rise of GL and 0.305 us after its fall
    figures = range_figures(tmp_path, ready=ready_steps(delays))
    assert figures["ready_low_us"] == pytest.approx(low, abs=1e-6)
    assert figures["ready_high_us"] == pytest.approx(high, abs=1e-6)
    assert figures["ready_margin_us"] == pytest.approx(margin, abs=1e-6)


def test_range_change_never_leaves_band(tmp_path):
    figures = range_figures(tmp_path, low_tail=(3e-3, 1e-6), high_tail=(-3e-3, 1e-6))
    # the 200 mV glitch lasts a few ns
    assert 0 < figures["settle_low_us"] < 0.005
    assert 0 < figures["settle_high_us"] < 0.005


@pytest.mark.parametrize("drifts", [(500.0, -300.0), (300.0, -500.0)])
def test_range_change_drift_worst(tmp_path, drifts):
    # 500 V/s is 0.5 mV over the microsecond before the edge
    figures = range_figures(tmp_path, drifts=drifts)
    assert figures["rest_drift_mv"] == pytest.approx(0.5, abs=1e-6)
    # the rest level is the mean of the ramp over its last 20 ns, 5 uV under where OUT is held
    assert figures["range_settle_us"] == pytest.approx(0.805, abs=1e-3)


READY_LATE = [(0, 1.2), (RISE_EDGE - 20e-9, 1.2), (RISE_EDGE - 19e-9, 0), (RANGE_STOP, 0)]
READY_HIGH_AT_EDGE = [(0, 0), (RISE_EDGE + 2e-6, 0), (RISE_EDGE + 2.001e-6, 1.2), (FALL_EDGE + 1e-9, 1.2),
                      (FALL_EDGE + 2e-9, 0),
                      (FALL_EDGE + 2e-6, 0), (FALL_EDGE + 2.001e-6, 1.2), (RANGE_STOP, 1.2)]


@pytest.mark.parametrize("options, starts, reason", [
    ({"drifts": (0.0, -1500.0)}, RANGE_STARTS, "tail has not died away"),
    ({"low_tail": (12e-3, 5e-6)}, RANGE_STARTS, "after the GL edge at 5.2005e-06 s: v\\(out\\) is"),
    ({"gl": [(0, 0.2), (RANGE_STOP, 0.3)]}, RANGE_STARTS, "never switches"),
    ({"gl": gl_steps(1.2, 0.0)}, RANGE_STARTS, "rise once and then fall once, found fall rise"),
    ({}, (50e-9, 16.3e-6, 8.2e-6), "expected a pulse before the GL rise"),
    ({}, (4.5e-6, 8.2e-6, 16.3e-6), "comes less than"),
    ({"ready": READY_LATE}, RANGE_STARTS, "READY never rises after the GL edge at 5.2005e-06"),
    ({"ready": READY_HIGH_AT_EDGE}, RANGE_STARTS, "READY is high when GL changes at 1.3301e-05"),
    ({"ready": [(0, 0), (RANGE_STOP, 0)]}, RANGE_STARTS, "v\\(ready\\) swings 0 mV"),
    ({"currents": (2e-6, 0.0, 2e-6)}, RANGE_STARTS, "photocurrent is 0 uA"),
])
def test_range_change_rejects(tmp_path, options, starts, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        range_figures(tmp_path, starts, **options)


def test_pulse_width_must_be_positive(tmp_path):
    table = measure.read_table(write_range_change(tmp_path), 5)
    with pytest.raises(measure.MeasureError, match="width must be positive"):
        measure.measure_range_change(table, RANGE_STARTS, 0.0)
    table = measure.read_table(write_compression(tmp_path, [(50e-9, 8e-6, 0.2), (650e-9, 16e-6, 0.36)]), 3)
    with pytest.raises(measure.MeasureError, match="width must be positive"):
        measure.measure_compression(table, COMPRESSION_STARTS, -WIDTH)


# power-up

POWERUP_REST = 0.4


def write_powerup(folder, out_corners, supply_start=0.0, rest=POWERUP_REST, stop=20e-6):
    supply = [(0, supply_start), (0.1e-6, 1.2), (stop, 1.2)]
    time = time_grid(stop, 10e-9, out_corners + supply)
    (folder / "powerup_op.dat").write_text(f" out            v(out)\n {rest: .7e}  {rest: .7e}\n")
    return write_dat(folder / "powerup.dat", measure.HEADERS["powerup"], time,
                     piecewise(time, out_corners), piecewise(time, supply))


# from above: 150 mV over the rest until 2 us, then a line to 2 mV over it at 8 us
FROM_ABOVE = [(0, 0), (0.5e-6, POWERUP_REST + 0.15), (2e-6, POWERUP_REST + 0.15), (8e-6, POWERUP_REST + 0.002)]
# from below: a line from 0 V to 2 mV under the rest at 8 us
FROM_BELOW = [(0, 0), (8e-6, POWERUP_REST - 0.002)]


def powerup_figures(folder):
    table = measure.read_table(folder / "powerup.dat", 3)
    return measure.measure_powerup(table, measure.read_operating_point(folder / "powerup_op.dat"))


@pytest.mark.parametrize("corners, settled", [
    (FROM_ABOVE, 2 + 6 * 0.146 / 0.148),
    (FROM_BELOW, 8 * 0.396 / 0.398),
])
def test_powerup_known(tmp_path, corners, settled):
    write_powerup(tmp_path, corners)
    assert powerup_figures(tmp_path) == {"powerup_us": pytest.approx(settled, rel=1e-6)}


@pytest.mark.parametrize("options, reason", [
    ({"rest": 0.41}, "outside the 4 mV band"),
    ({"supply_start": 1.2}, "supply off"),
])
def test_powerup_rejects(tmp_path, options, reason):
    write_powerup(tmp_path, FROM_ABOVE, **options)
    with pytest.raises(measure.MeasureError, match=reason):
        powerup_figures(tmp_path)


# reading

def test_table_reads_deck_format(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency      zt             zt\n"
                    " 1.0000000e+03  9.9996052e+04 -6.2829373e+02\n"
                    " 2.0000000e+03  9.9984210e+04 -1.2564881e+03\n"
                    " 4.0000000e+03  9.9936868e+04 -2.5121203e+03\n")
    table = measure.read_table(path, 3)
    assert table.shape == (3, 3)
    assert table[0, 2] == -628.29373


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (" 1.0 2.0\n 2.0 3.0\n 3.0 4.0\n", "header"),
    (" f n\n 1.0 2.0\n 2.0\n 3.0 4.0\n", "columns"),
    (" f n\n 1.0 2.0\n 2.0 3.0 4.0\n 3.0 4.0\n", "columns"),
    (" f n\n 1.0 2.0\n 2.0 3.0x\n 3.0 4.0\n", "not a number"),
    (" f n\n 1.0 2.0\n 2.0 1_0\n 3.0 4.0\n", "not a number"),
    (" f n\n 1.0 2.0\n 2.0 nan\n 3.0 4.0\n", "not finite"),
    (" f n\n 1.0 2.0\n 2.0 -inf\n 3.0 4.0\n", "not finite"),
    (" f n\n 1.0 2.0\n 2.0 1e999\n 3.0 4.0\n", "not finite"),
    (" f n\n 1.0 2.0\n 1.0 3.0\n 3.0 4.0\n", "line 3: scale does not increase"),
    (" f n\n 1.0 2.0\n 2.0 3.0\n", "at least 3"),
])
def test_table_rejects(text, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        measure.parse_table(text, 2, "x.dat")


@pytest.mark.parametrize("text, reason", [
    (" 7.4812000e-01  2.0000000e-05\n", "header"),
    (" v(ib) i(vref)\n", "one data line"),
    (" v(ib) i(vref)\n 7.4812000e-01  2.0e-05x\n", "not a number"),
])
def test_operating_point_rejects(text, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        measure.parse_operating_point(text, "startup_op.dat")


# every kind against missing and garbled input, in process

def setup_ac(folder):
    write_ac(folder)
    return ["ac"], "ac.dat"


def setup_loop(folder):
    write_loop(folder / "loop.dat", two_pole)
    return ["loop"], "loop.dat"


def setup_postloop(folder):
    write_loop(folder / "postloop.dat", two_pole)
    return ["postloop"], "postloop.dat"


def setup_pulse(folder):
    write_pulse(folder)
    return ["pulse", "--start", "50e-9"], "pulse.dat"


def setup_noise(folder):
    frequency = np.logspace(5, 9, 401)
    write_noise(folder, frequency, np.full(frequency.size, 2e-12))
    return ["noise"], "noise.dat"


def setup_startup(folder):
    write_startup_pair(folder)
    return ["startup", "--vdd", "1.2"], "startup_slow.dat"


def setup_bias_startup(folder):
    write_bias_set(folder)
    return ["bias_startup", "--vdd", "1.2"], "bias_startup_slow.dat"


def setup_psr(folder):
    write_psr(folder)
    return ["psr"], "psr.dat"


def setup_psr_step(folder):
    write_psr(folder)
    return ["psr"], "psr_step.dat"


def setup_compression(folder):
    write_compression(folder, [(50e-9, 8e-6, 0.2), (650e-9, 16e-6, 0.36)])
    return ["compression", "--start", "50e-9", "650e-9"], "compression.dat"


def setup_range_change(folder):
    write_range_change(folder)
    return ["range_change", "--start", "50e-9", "8.2e-6", "16.3e-6"], "range_change.dat"


def setup_powerup(folder):
    write_powerup(folder, FROM_ABOVE)
    return ["powerup"], "powerup.dat"


SETUPS = {"ac": setup_ac, "loop": setup_loop, "postloop": setup_postloop,
          "pulse": setup_pulse, "noise": setup_noise, "startup": setup_startup,
          "psr": setup_psr, "psr_step": setup_psr_step, "compression": setup_compression,
          "range_change": setup_range_change, "powerup": setup_powerup,
          "bias_startup": setup_bias_startup}


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
        return
    if how == "truncated row":
        lines[3] = lines[3].rsplit(None, 1)[0]
    elif how == "text in number":
        tokens = lines[3].split()
        tokens[1] = tokens[1].replace("e", "q")
        lines[3] = " ".join(tokens)
    elif how == "missing header":
        lines = lines[1:]
    elif how == "nan":
        lines[3] = lines[3].rsplit(None, 1)[0] + " nan"
    elif how == "scale reversed":
        lines[2], lines[3] = lines[3], lines[2]
    elif how == "two rows":
        lines = lines[:3]
    path.write_text("\n".join(lines) + "\n")


GARBLES = {"missing": "no such file", "truncated row": "columns", "text in number": "not a number",
           "missing header": "missing header", "nan": "not finite", "scale reversed": "does not increase",
           "two rows": "at least 3"}


@pytest.mark.parametrize("kind", SETUPS)
def test_main_good(tmp_path, capsys, kind):
    argv, _ = SETUPS[kind](tmp_path)
    assert measure.main(argv + ["--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines and all(FIGURE_LINE.match(line) for line in lines)


@pytest.mark.parametrize("how", GARBLES)
@pytest.mark.parametrize("kind", SETUPS)
def test_main_garbled(tmp_path, capsys, kind, how):
    argv, name = SETUPS[kind](tmp_path)
    garble(tmp_path / name, how)
    assert measure.main(argv + ["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert GARBLES[how] in captured.err


@pytest.mark.parametrize("how", ["missing", "truncated row"])
def test_main_garbled_operating_point(tmp_path, capsys, how):
    argv, _ = setup_startup(tmp_path)
    path = tmp_path / "startup_op.dat"
    if how == "missing":
        path.unlink()
    else:
        path.write_text(" v(ib) i(vref)\n 7.4812000e-01  2.0e-05 x\n")
    assert measure.main(argv + ["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("how", GARBLES)
def test_main_garbled_bias_operating_point(tmp_path, capsys, how):
    argv, _ = setup_bias_startup(tmp_path)
    garble(tmp_path / "bias_startup_op.dat", how)
    assert measure.main(argv + ["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert GARBLES[how] in captured.err


@pytest.mark.parametrize("argv, reason", [
    (["pulse"], "--start"),
    (["pulse", "--start", "abc"], "--start"),
    (["pulse", "--start", "nan"], "--start"),
    (["startup"], "--vdd"),
    (["compression", "--start", "50e-9"], "--start"),
    (["compression", "--start", "50e-9", "nan"], "--start"),
    (["range_change", "--start", "50e-9", "8.2e-6"], "--start"),
    (["range_change"], "--start"),
    (["startup", "--vdd", "1.2", "startup_fast.dat"], "two or more"),
    (["startup", "--vdd", "1.2", "startup_fast.dat", "startup_fast.dat"], "distinct"),
    (["bias_startup"], "--vdd"),
    (["bias_startup", "--vdd", "1.2", "bias_startup_fast.dat"], "two or more"),
    (["bias_startup", "--vdd", "1.2", "bias_startup_fast.dat", "bias_startup_fast.dat"], "distinct"),
    (["gain"], "invalid choice"),
    ([], "required"),
])
def test_main_bad_options(tmp_path, capsys, argv, reason):
    write_startup_pair(tmp_path)
    write_pulse(tmp_path)
    assert measure.main(argv + (["--dir", str(tmp_path)] if argv else [])) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err


def test_main_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["ac"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# command line end to end

def run_cli(folder, *args, environment=True):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if environment:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=30)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines), result.stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def assert_fails(result, reason):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert reason in result.stderr


def copy_case(case, folder, name):
    shutil.copy(CASES / case, folder / name)


def test_cli_ac(tmp_path):
    write_ac(tmp_path)
    figures = figures_of(run_cli(tmp_path, "ac"))
    assert set(figures) == {"zt_kohm", "bw_mhz", "f_low_khz"}
    assert figures["zt_kohm"] == pytest.approx(99.87, abs=0.01)

    (tmp_path / "ac.dat").unlink()
    assert_fails(run_cli(tmp_path, "ac"), "no such file")

    copy_case("ac_truncated_row.dat", tmp_path, "ac.dat")
    assert_fails(run_cli(tmp_path, "ac"), "ac.dat line 4: expected 3 columns")


@pytest.mark.parametrize("kind", ["loop", "postloop"])
def test_cli_loop(tmp_path, kind):
    write_loop(tmp_path / f"{kind}.dat", two_pole)
    figures = figures_of(run_cli(tmp_path, kind))
    assert set(figures) == {"pm_deg", "ugf_mhz", "a0_db"}
    assert figures["pm_deg"] == pytest.approx(two_pole_margin()[1], abs=0.01)

    copy_case("loop_text_in_number.dat", tmp_path, f"{kind}.dat")
    assert_fails(run_cli(tmp_path, kind), "not a number")


def test_cli_pulse(tmp_path):
    write_pulse(tmp_path)
    figures = figures_of(run_cli(None, "pulse", "--start", "50e-9", "--dir", str(tmp_path), environment=False))
    assert set(figures) == {"baseline", "amplitude_mv", "rise_ns", "droop_pct", "vq_v",
                            "tail_vsd_v", "load_vsd_v", "out_min_v", "offset_mv", "mirror_margin_mv"}
    assert figures["amplitude_mv"] == pytest.approx(200.0, rel=1e-4)
    assert figures["droop_pct"] == pytest.approx(5.0, rel=1e-4)
    assert figures["offset_mv"] == pytest.approx(50.0, abs=1e-3)
    assert figures["mirror_margin_mv"] == pytest.approx(30 - 100 * TOP, abs=1e-3)

    assert_fails(run_cli(tmp_path, "pulse"), "--start")

    copy_case("pulse_without_mirror.dat", tmp_path, "pulse.dat")
    assert_fails(run_cli(tmp_path, "pulse", "--start", "20e-9", "--width", "5e-9"), "expected 9 columns")

    copy_case("pulse_infinite_value.dat", tmp_path, "pulse.dat")
    assert_fails(run_cli(tmp_path, "pulse", "--start", "20e-9", "--width", "5e-9"), "not finite")


def test_cli_noise(tmp_path):
    frequency = np.logspace(5, 9, 401)
    write_noise(tmp_path, frequency, np.full(frequency.size, 2e-12))
    assert figures_of(run_cli(tmp_path, "noise")) == {"in_parthz": pytest.approx(2.0, rel=1e-4)}

    copy_case("noise_missing_header.dat", tmp_path, "noise.dat")
    assert_fails(run_cli(tmp_path, "noise"), "missing header")

    assert_fails(run_cli(tmp_path, "noise", environment=False), "SIGNOFF_DIR")


def test_cli_startup(tmp_path):
    write_startup_pair(tmp_path)
    figures = figures_of(run_cli(tmp_path, "startup", "--vdd", "1.2"))
    assert figures == {"settle_us": pytest.approx(4.2, rel=1e-4),
                       "settle_fast_us": pytest.approx(2.505, rel=1e-4),
                       "settle_slow_us": pytest.approx(4.2, rel=1e-4)}

    reversed_order = figures_of(run_cli(tmp_path, "startup", "startup_slow.dat", "startup_fast.dat",
                                        "--vdd", "1.2"))
    assert reversed_order["settle_us"] == pytest.approx(4.2, rel=1e-4)

    result = run_cli(tmp_path, "startup", "startup_fast.dat", str(CASES / "startup_time_reversed.dat"),
                     "--vdd", "1.2")
    assert_fails(result, "startup_time_reversed.dat line 5: scale does not increase")

    assert_fails(run_cli(tmp_path, "startup", "--vdd", "1.2", "--op", str(CASES / "startup_op_two_rows.dat")),
                 "one data line")

    assert_fails(run_cli(tmp_path, "startup"), "--vdd")


def test_cli_bias_startup(tmp_path):
    write_bias_set(tmp_path)
    figures = figures_of(run_cli(tmp_path, "bias_startup", "--vdd", "1.2"))
    assert figures["settle_us"] == pytest.approx(4.5, rel=1e-4)
    assert figures["settle_fast_us"] == pytest.approx(2.905, rel=1e-4)

    copy_case("bias_startup_lines_swapped.dat", tmp_path, "bias_startup_fast.dat")
    assert_fails(run_cli(tmp_path, "bias_startup", "--vdd", "1.2"),
                 "bias_startup_fast.dat: header is 'time v(vdd) i(vsense) i(vp1) i(vp0)")

    write_bias_set(tmp_path)
    assert_fails(run_cli(tmp_path, "bias_startup", "--vdd", "1.2", "--op", "bias_startup_slow.dat"),
                 "bias_startup_slow.dat line 2: expected 6 columns")


def test_cli_compression(tmp_path):
    setup_compression(tmp_path)
    figures = figures_of(run_cli(tmp_path, "compression", "--start", "50e-9", "650e-9"))
    assert figures == {"amplitude_small_mv": pytest.approx(200.0, rel=1e-4),
                       "amplitude_large_mv": pytest.approx(360.0, rel=1e-4),
                       "compression_db": pytest.approx(20 * math.log10(0.9), abs=1e-4),
                       "baseline_shift_mv": pytest.approx(0.0, abs=1e-4)}

    assert_fails(run_cli(tmp_path, "compression", "--start", "50e-9"), "--start")

    copy_case("compression_columns_swapped.dat", tmp_path, "compression.dat")
    assert_fails(run_cli(tmp_path, "compression", "--start", "50e-9", "650e-9"), "expected 'time v(out) i(vpd)'")

    (tmp_path / "compression.dat").unlink()
    assert_fails(run_cli(tmp_path, "compression", "--start", "50e-9", "650e-9"), "no such file")


def test_cli_range_change(tmp_path):
    argv, _ = setup_range_change(tmp_path)
    figures = figures_of(run_cli(tmp_path, *argv))
    assert figures["range_settle_us"] == pytest.approx(0.805, abs=1e-4)
    assert figures["amplitude_low_mv"] == pytest.approx(200.0, rel=1e-4)
    assert figures["ready_margin_us"] == pytest.approx(1.195, abs=1e-4)
    assert set(figures) == {"settle_low_us", "settle_high_us", "range_settle_us", "rest_drift_mv",
                            "ready_low_us", "ready_high_us", "ready_margin_us", "range_ratio",
                            "amplitude_high_mv", "amplitude_low_mv", "amplitude_return_mv", "kick_low_mv",
                            "kick_high_mv"}

    copy_case("range_change_truncated_row.dat", tmp_path, "range_change.dat")
    assert_fails(run_cli(tmp_path, *argv), "range_change.dat line 4: expected 5 columns")


def test_cli_powerup(tmp_path):
    setup_powerup(tmp_path)
    assert figures_of(run_cli(tmp_path, "powerup")) == {"powerup_us": pytest.approx(2 + 6 * 0.146 / 0.148, rel=1e-4)}

    copy_case("powerup_op_garbled.dat", tmp_path, "powerup_op.dat")
    assert_fails(run_cli(tmp_path, "powerup"), "powerup_op.dat line 2: '4.04234q3e-01' is not a number")

    (tmp_path / "powerup_op.dat").unlink()
    assert_fails(run_cli(tmp_path, "powerup"), "powerup_op.dat: no such file")


# compare

def write_edge(path, rise):
    # output falls 200 mV on a linear edge of 1.25 x rise, so its 10-90% time is exactly rise
    edge = 1.25 * rise
    corners = [(0, 0.5), (START, 0.5), (START + edge, 0.3), (250e-9, 0.3)]
    time = time_grid(250e-9, 0.05e-9, corners)
    names = measure.HEADERS["compare_conv" if path.name == "compare_conv.dat" else "compare_split"]
    return write_dat(path, names, time, piecewise(time, corners))


def compare_tables(folder, split_rise, conventional_rise):
    split = measure.read_table(write_edge(folder / "compare_split.dat", split_rise), 2)
    conventional = measure.read_table(write_edge(folder / "compare_conv.dat", conventional_rise), 2)
    return split, conventional


def test_compare_known_gain(tmp_path):
    figures = measure.measure_compare(*compare_tables(tmp_path, 4e-9, 8e-9), START)
    assert figures["rise_split_ns"] == pytest.approx(4.0, rel=1e-3)
    assert figures["rise_conventional_ns"] == pytest.approx(8.0, rel=1e-3)
    assert figures["rise_gain_pct"] == pytest.approx(50.0, abs=0.1)


def test_compare_slower_split_is_negative(tmp_path):
    figures = measure.measure_compare(*compare_tables(tmp_path, 8e-9, 4e-9), START)
    assert figures["rise_gain_pct"] == pytest.approx(-100.0, abs=0.2)


def test_compare_positive_going_fails(tmp_path):
    split, conventional = compare_tables(tmp_path, 4e-9, 8e-9)
    conventional[:, 1] = 1.0 - conventional[:, 1]
    with pytest.raises(measure.MeasureError, match="conventional"):
        measure.measure_compare(split, conventional, START)


def test_cli_compare(tmp_path):
    compare_tables(tmp_path, 5e-9, 7e-9)
    figures = figures_of(run_cli(tmp_path, "compare", "--start", "50e-9"))
    assert set(figures) == {"rise_split_ns", "rise_conventional_ns", "rise_gain_pct"}
    assert figures["rise_gain_pct"] == pytest.approx(100 * (1 - 5 / 7), abs=0.1)

    (tmp_path / "compare_conv.dat").unlink()
    assert_fails(run_cli(tmp_path, "compare", "--start", "50e-9"), "no such file")

    copy_case("ac_truncated_row.dat", tmp_path, "compare_conv.dat")
    assert_fails(run_cli(tmp_path, "compare", "--start", "50e-9"), "expected 2 columns")


# psr

# supply: 6 dB at 20 MHz in the band, against 10 dB at 100 kHz and 15 dB at 300 MHz outside it
SUPPLY_CORNERS = [(1e3, -20), (1e5, 10), (1e6, -10), (20e6, 6), (100e6, -5), (300e6, 15), (3e9, -10)]
# cathode: rising 20 dB a decade through 20 dB at the upper band edge
CATHODE_CORNERS = [(1e3, -80), (3e9, -80 + 20 * math.log10(3e6))]

# 1 mV of drift before the step, a 30 mV spike, a 12 mV undershoot and 1 mV left over
STEP_SHAPE = [(0, 1e-3), (50e-9, 0), (52e-9, 30e-3), (56e-9, -12e-3), (70e-9, 1e-3), (1, 1e-3)]
SUPPLY_STEP = [(0, 1.2), (50e-9, 1.2), (51e-9, 1.21), (1, 1.21)]


def gain_curve(frequency, corners):
    # the phase turns, so a figure taken from the real part alone comes out wrong
    x, level = zip(*corners)
    magnitude = 10 ** (np.interp(np.log10(frequency), np.log10(x), level) / 20)
    return magnitude * np.exp(-1j * frequency / 1e8)


def write_psr_gains(folder, frequency=None, names=None):
    if frequency is None:
        # band edges fall between samples
        frequency = np.unique(np.concatenate((np.logspace(3.05, 9.45, 65), [1e5, 20e6, 300e6])))
    names = names or ["frequency", "supply_gain", "cathode_gain"]
    return write_dat(folder / "psr.dat", names, frequency,
                     gain_curve(frequency, SUPPLY_CORNERS), gain_curve(frequency, CATHODE_CORNERS))


def write_psr_step(folder, polarity=1, stop=100e-9, shape=STEP_SHAPE, supply=SUPPLY_STEP):
    time = time_grid(stop, 2e-9, shape + supply)
    out = 0.4 + polarity * piecewise(time, shape)
    return write_dat(folder / "psr_step.dat", ["time", "v(out)", "v(vdd)"], time, out, piecewise(time, supply))


def write_psr(folder, polarity=1):
    write_psr_gains(folder)
    write_psr_step(folder, polarity)


def psr_tables(folder):
    return measure.read_table(folder / "psr.dat", 5), measure.read_table(folder / "psr_step.dat", 3)


@pytest.mark.parametrize("polarity", [1, -1])
def test_psr_known_figures(tmp_path, polarity):
    write_psr(tmp_path, polarity)
    figures = measure.measure_psr(*psr_tables(tmp_path))
    assert figures["peak_gain_db"] == pytest.approx(6.0, abs=1e-5)
    assert figures["peak_freq_mhz"] == pytest.approx(20.0, rel=1e-6)
    assert figures["cathode_gain_db"] == pytest.approx(20.0, abs=1e-5)
    assert figures["step_excursion_mv"] == pytest.approx(30.0, rel=1e-6)


def test_psr_band_not_covered(tmp_path):
    write_psr_gains(tmp_path, np.logspace(6.5, 9.5, 31))
    write_psr_step(tmp_path)
    with pytest.raises(measure.MeasureError, match="does not cover 1 to 100 MHz"):
        measure.measure_psr(*psr_tables(tmp_path))


def test_psr_columns_swapped(tmp_path):
    write_psr_gains(tmp_path, names=["frequency", "cathode_gain", "supply_gain"])
    with pytest.raises(measure.MeasureError, match="expected 'frequency supply_gain"):
        measure.read_table(tmp_path / "psr.dat", 5, measure.HEADERS["psr"])


@pytest.mark.parametrize("options, reason", [
    ({"stop": 51.5e-9}, "still moving"),
    ({"supply": [(0, 1.2), (1, 1.2)]}, "no supply step"),
    ({"supply": [(0, 1.2), (1e-9, 1.21), (1, 1.21)]}, "at the start of the record"),
    ({"shape": [(0, 10e-3)] + STEP_SHAPE[1:]}, "not settled"),
])
def test_psr_step_rejects(tmp_path, options, reason):
    write_psr_gains(tmp_path)
    write_psr_step(tmp_path, **options)
    with pytest.raises(measure.MeasureError, match=reason):
        measure.measure_psr(*psr_tables(tmp_path))


def test_cli_psr(tmp_path):
    write_psr(tmp_path, polarity=-1)
    figures = figures_of(run_cli(tmp_path, "psr"))
    assert figures == {"peak_gain_db": pytest.approx(6.0, abs=1e-4),
                       "peak_freq_mhz": pytest.approx(20.0, rel=1e-4),
                       "cathode_gain_db": pytest.approx(20.0, abs=1e-4),
                       "step_excursion_mv": pytest.approx(30.0, rel=1e-4)}

    (tmp_path / "psr_step.dat").unlink()
    assert_fails(run_cli(tmp_path, "psr"), "psr_step.dat: no such file")

    write_psr_step(tmp_path)
    copy_case("psr_missing_column.dat", tmp_path, "psr.dat")
    assert_fails(run_cli(tmp_path, "psr"), "psr.dat line 2: expected 5 columns")

    write_psr_gains(tmp_path)
    copy_case("psr_step_time_stalled.dat", tmp_path, "psr_step.dat")
    assert_fails(run_cli(tmp_path, "psr"), "psr_step.dat line 5: scale does not increase")


def test_cli_refuses_columns_of_another_vector(tmp_path):
    frequency = np.geomspace(1e5, 1e9, 50)
    write_dat(tmp_path / "ac.dat", ["frequency", "t"], frequency, 1e5 / (1 + 1j * frequency / 100e6))
    assert_fails(run_cli(tmp_path, "ac"), "header")


# ambient loop

AMBIENT_REST = 0.40
AMBIENT_START = 10e-6
AMBIENT_TAU = 20e-6


def write_ambient(folder, settled_rise, stop=200e-6, depth=-0.05, rest=AMBIENT_REST):
    time = np.unique(np.concatenate((np.linspace(0, stop, 4001), [AMBIENT_START, min(settled_rise, stop)])))
    after = np.clip(time - AMBIENT_START, 0, None)
    tiao = AMBIENT_REST + np.where(time < AMBIENT_START, 0.0, depth * np.exp(-after / AMBIENT_TAU))
    settled = np.where((time >= AMBIENT_START) & (time < settled_rise), 0.0, 1.2)
    (folder / "ambient_op.dat").write_text(f" xdut.tiao      v(xdut.tiao)\n {rest: .7e}  {rest: .7e}\n")
    return write_dat(folder / "ambient.dat", measure.HEADERS["ambient"], time, tiao, settled)


def ambient_figures(folder, flag=True, start=AMBIENT_START):
    return measure.run(["ambient", "--dir", str(folder), "--start", str(start)] + (["--flag"] if flag else []))


def test_ambient_return_known(tmp_path):
    # 50 mV decaying with 20 us reaches the 10 mV band after 20 us ln 5
    write_ambient(tmp_path, settled_rise=20e-6)
    figures = ambient_figures(tmp_path)
    assert figures["settle_us"] == pytest.approx(20 * math.log(5), rel=5e-3)
    assert figures["tiao_error_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("depth", [-0.05, 0.05])
def test_ambient_return_either_side(tmp_path, depth):
    write_ambient(tmp_path, settled_rise=20e-6, depth=depth)
    assert ambient_figures(tmp_path)["settle_us"] == pytest.approx(20 * math.log(5), rel=5e-3)


def test_ambient_waits_for_settled(tmp_path):
    # SETTLED rising after TIAO's return sets the time, and only with the flag
    write_ambient(tmp_path, settled_rise=90e-6)
    assert ambient_figures(tmp_path)["settle_us"] == pytest.approx(80, rel=5e-3)
    assert ambient_figures(tmp_path, flag=False)["settle_us"] == pytest.approx(20 * math.log(5), rel=5e-3)


@pytest.mark.parametrize("options, start, reason", [
    ({"settled_rise": 20e-6, "rest": 0.42}, AMBIENT_START, "outside the 10 mV band"),
    ({"settled_rise": 1.0}, AMBIENT_START, "low at the end"),
    ({"settled_rise": 20e-6}, 300e-6, "outside the record"),
])
def test_ambient_rejects(tmp_path, options, start, reason):
    write_ambient(tmp_path, **options)
    with pytest.raises(measure.MeasureError, match=reason):
        ambient_figures(tmp_path, start=start)


def test_ambient_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        ambient_figures(tmp_path)
    write_ambient(tmp_path, settled_rise=20e-6)
    (tmp_path / "ambient.dat").write_text(" time v(xdut.tiao) v(settled)\n 0 0.4 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        ambient_figures(tmp_path)


def test_ambient_loop_integrator(tmp_path):
    # a leaky integrator, 60 dB from 12 Hz, with a pole at 120 kHz
    frequency = np.logspace(1, 8, 1401)

    def response(f):
        return 1e3 / (1 + 1j * f / 12) / (1 + 1j * f / 120e3)

    write_loop(tmp_path / "ambloop.dat", response, frequency)
    figures = measure.run(["ambloop", "--dir", str(tmp_path)])
    ugf = bisect(lambda f: abs(response(f)) - 1, 1e3, 1e5)
    assert 11e3 < ugf < 13e3
    assert figures["crossover_khz"] == pytest.approx(ugf / 1e3, rel=2e-3)
    margin = 180 - math.degrees(math.atan(ugf / 12)) - math.degrees(math.atan(ugf / 120e3))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.1)


def test_ambient_loop_rejects_turned_sign(tmp_path):
    frequency = np.logspace(1, 8, 1401)
    write_loop(tmp_path / "ambloop.dat", lambda f: -1e3 / (1 + 1j * f / 12), frequency)
    with pytest.raises(measure.MeasureError, match="feedback sign"):
        measure.run(["ambloop", "--dir", str(tmp_path)])
