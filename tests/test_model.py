import math
import re
import subprocess
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import records  # noqa: E402
from fit import FitError, MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.geomspace(1e3, 3e9, 261)


def pole_pair(frequency, f0, q):
    s = 2j * np.pi * frequency
    w0 = 2 * math.pi * f0
    return 1 / (1 + s / (w0 * q) + (s / w0) ** 2)


def real_pole(frequency, hz):
    return 1 / (1 + 1j * frequency / hz)


def write_complex(path, name, frequency, values):
    rows = "".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}\n" for f, v in zip(frequency, values))
    path.write_text(f"frequency {name} {name}\n" + rows)


# fits

@pytest.mark.parametrize("zero_hz, pole_hz", [(269e6, 215e6), (50e3, 100e3)])
def test_lag_fit_recovers_zero_and_pole_in_their_places(zero_hz, pole_hz):
    tz, tp = 1 / (2 * math.pi * zero_hz), 1 / (2 * math.pi * pole_hz)
    data = 5e4 * fit.lag(FREQUENCY, tz, tp)
    resistance, fitted_tz, fitted_tp = fit.fit_lag(FREQUENCY, data)
    assert resistance == pytest.approx(5e4, rel=1e-6)
    assert fitted_tz == pytest.approx(tz, rel=1e-6)
    assert fitted_tp == pytest.approx(tp, rel=1e-6)


def test_lag_fit_refuses_an_active_network():
    with pytest.raises(FitError):
        fit.fit_lag(FREQUENCY, -5e4 * np.ones_like(FREQUENCY))


@pytest.mark.parametrize("feedthrough", [0.0, 1e-15])
def test_network_fit_separates_feedthrough_from_the_lag(feedthrough):
    tz, tp = 1 / (2 * math.pi * 269e6), 1 / (2 * math.pi * 215e6)
    s = 2j * np.pi * FREQUENCY
    admittance = 1 / (5e4 * fit.lag(FREQUENCY, tz, tp)) + s * feedthrough
    resistance, fitted_tz, fitted_tp, fitted_c = fit.fit_network(FREQUENCY, admittance)
    assert resistance == pytest.approx(5e4, rel=1e-6)
    assert fitted_tz == pytest.approx(tz, rel=1e-6)
    assert fitted_tp == pytest.approx(tp, rel=1e-6)
    assert fitted_c == pytest.approx(feedthrough, abs=1e-20)


def test_network_fit_refuses_an_active_network():
    with pytest.raises(FitError):
        fit.fit_network(FREQUENCY, -np.ones_like(FREQUENCY) / 5e4)


def test_three_pole_fit_gives_pair_and_inner_pole():
    band = FREQUENCY[(FREQUENCY > 1e6) & (FREQUENCY < 500e6)]
    data = 4.9e4 * pole_pair(band, 330e6, 1.0) * real_pole(band, 170e6)
    zeros, poles = fit.fit_rational(band, data, 0, 3)
    f0, q, inner = fit.split_poles(poles)
    assert zeros[0] == pytest.approx(4.9e4, rel=1e-4)
    assert f0 == pytest.approx(330e6, rel=1e-3)
    assert q == pytest.approx(1.0, rel=1e-3)
    assert inner == pytest.approx(170e6, rel=1e-3)


@pytest.mark.parametrize("order", [(100e6, 300e6, 900e6), (900e6, 100e6, 300e6)])
def test_three_real_poles_pair_the_two_lowest(order):
    band = FREQUENCY[(FREQUENCY > 1e6) & (FREQUENCY < 2e9)]
    data = np.prod([real_pole(band, hz) for hz in order], axis=0)
    f0, q, inner = fit.split_poles(fit.fit_rational(band, data, 0, 3)[1])
    assert f0 == pytest.approx(math.sqrt(100e6 * 300e6), rel=1e-3)
    assert q == pytest.approx(math.sqrt(100e6 * 300e6) / 400e6, rel=1e-3)
    assert inner == pytest.approx(900e6, rel=1e-3)


def test_right_half_plane_poles_fail():
    unstable = np.array([1.0, -1e-9, 1e-18, 1e-28])
    with pytest.raises(FitError, match="right half plane"):
        fit.split_poles(unstable)


def test_clip_level_at_the_knee_both_ways():
    sweep = np.linspace(0, 1, 1001)
    level = np.clip(0.4 - (0.4 - sweep), 0.05, 0.8)
    assert fit.clip_level(sweep, level, 0.4) == pytest.approx(0.05, abs=2e-3)
    assert fit.clip_level(sweep, level, 0.4, downward=False) == pytest.approx(0.8, abs=2e-3)


def test_clip_level_fails_on_a_straight_line():
    sweep = np.linspace(0, 1, 101)
    with pytest.raises(FitError):
        fit.clip_level(sweep, 0.5 * sweep, 0.5)


def test_upper_band_needs_a_falling_response():
    with pytest.raises(FitError):
        fit.upper_band(FREQUENCY, 5e4 * np.ones_like(FREQUENCY) + 0j)


# low range

HIGH_ZERO_HZ, HIGH_POLE_HZ = 309e6, 242e6
RL_OHM = 17.7e3


def low_network(frequency, feedthrough):
    """The high range's network with RL across it."""
    s = 2j * np.pi * frequency
    tz, tp = 1 / (2 * math.pi * HIGH_ZERO_HZ), 1 / (2 * math.pi * HIGH_POLE_HZ)
    return 1 / (5e4 * fit.lag(frequency, tz, tp)) + 1 / RL_OHM + s * feedthrough


@pytest.mark.parametrize("feedthrough", [-0.7e-15, 0.0, 0.6e-15])
def test_low_network_fit_moves_only_the_pole(feedthrough):
    tz, tp = 1 / (2 * math.pi * HIGH_ZERO_HZ), 1 / (2 * math.pi * HIGH_POLE_HZ)
    resistance, fitted_tp, fitted_c = fit.fit_network_low(FREQUENCY, low_network(FREQUENCY, feedthrough), tz)
    parallel = 5e4 * RL_OHM / (5e4 + RL_OHM)
    assert resistance == pytest.approx(parallel, rel=1e-6)
    assert fitted_tp == pytest.approx((RL_OHM * tp + 5e4 * tz) / (5e4 + RL_OHM), rel=1e-6)
    assert fitted_c == pytest.approx(feedthrough, abs=1e-20)


def test_low_network_fit_refuses_an_active_network():
    with pytest.raises(FitError):
        fit.fit_network_low(FREQUENCY, -np.ones_like(FREQUENCY) / 1.3e4, 1e-9)


def write_low_range(folder, drop=None):
    """Block files of a low range of known poles, lag, floor and noise."""
    folder.mkdir(exist_ok=True)
    tz, tp = 1 / (2 * math.pi * HIGH_ZERO_HZ), 1 / (2 * math.pi * HIGH_POLE_HZ)
    low_tp = (RL_OHM * tp + 5e4 * tz) / (5e4 + RL_OHM)
    files = {
        "model_net.dat": ("ynet", low_network(FREQUENCY, -0.7e-15)),
        "model_zpre.dat": ("zpre", -1.25e4 * pole_pair(FREQUENCY, 390e6, 0.85) * real_pole(FREQUENCY, 185e6)
                           * fit.lag(FREQUENCY, tz, low_tp)),
    }
    for name, (vector, values) in files.items():
        if name != drop:
            write_complex(folder / name, vector, FREQUENCY, values)

    current = np.arange(0, 80.05e-6, 0.1e-6)
    tiao = np.clip(0.405 - 1.25e4 * current, 0.06, None)
    if drop != "model_dc_pre.dat":
        (folder / "model_dc_pre.dat").write_text(
            "i-sweep tiao_dc\n" + "".join(f"{i:.6e} {v:.9e}\n" for i, v in zip(current, tiao)))
    noise = np.geomspace(100e3, 1e9, 81)
    if drop != "model_noise.dat":
        (folder / "model_noise.dat").write_text(
            "frequency inoise_spectrum\n" + "".join(f"{f:.9e} 1.3e-12\n" for f in noise))
    return low_tp


def test_low_range_fit_of_known_responses(tmp_path):
    low_tp = write_low_range(tmp_path)
    figures = fit.fit_low_range(tmp_path, {"lag_zero_mhz": HIGH_ZERO_HZ / 1e6})
    assert set(figures) == {fit.LOW + name for name in (
        "network_kohm", "lag_zero_mhz", "lag_pole_mhz", "network_feedthrough_ff", "pre_gain_kohm",
        "pre_pair_mhz", "pre_q", "pre_inner_mhz", "tiao_min_v", "noise_parthz")}
    assert figures["low_range_network_kohm"] == pytest.approx(5e4 * RL_OHM / (5e4 + RL_OHM) / 1e3, rel=1e-5)
    assert figures["low_range_lag_zero_mhz"] == pytest.approx(HIGH_ZERO_HZ / 1e6)
    assert figures["low_range_lag_pole_mhz"] == pytest.approx(1e-6 / (2 * math.pi * low_tp), rel=1e-5)
    assert figures["low_range_network_feedthrough_ff"] == pytest.approx(-0.7, rel=1e-4)
    assert figures["low_range_pre_gain_kohm"] == pytest.approx(12.5, rel=1e-4)
    assert figures["low_range_pre_pair_mhz"] == pytest.approx(390, rel=1e-3)
    assert figures["low_range_pre_q"] == pytest.approx(0.85, rel=1e-3)
    assert figures["low_range_pre_inner_mhz"] == pytest.approx(185, rel=1e-3)
    assert figures["low_range_tiao_min_v"] == pytest.approx(0.06, abs=2e-3)
    assert figures["low_range_noise_parthz"] == pytest.approx(1.3, rel=1e-6)


@pytest.mark.parametrize("drop", [None, "model_net.dat", "model_zpre.dat", "model_dc_pre.dat", "model_noise.dat"])
def test_low_range_fit_fails_without_its_data(tmp_path, drop):
    folder = tmp_path / fit.LOW_RANGE_FOLDER
    if drop is not None:
        write_low_range(folder, drop)
    with pytest.raises((FitError, MeasureError)):
        fit.fit_low_range(folder, {"lag_zero_mhz": HIGH_ZERO_HZ / 1e6})


def test_low_range_fit_fails_on_a_garbled_network(tmp_path):
    write_low_range(tmp_path)
    (tmp_path / "model_net.dat").write_text((CASES / "model_net_garbled.dat").read_text())
    with pytest.raises(MeasureError):
        fit.fit_low_range(tmp_path, {"lag_zero_mhz": HIGH_ZERO_HZ / 1e6})


# block runs

REST_ROW = " vdd            in_rest        tiao_rest\n 1.2000000e+00  4.1000000e-01  3.9000000e-01\n"


def test_parameters_are_set_on_their_own_lines():
    text = ".param low_range=0\n.param in_rest=0.5\nvnetin netin 0 dc {in_rest}\n"
    written = fit.set_parameters(text, {"low_range": 1, "in_rest": 0.404970441234}, "model_net.sp")
    assert written == ".param low_range=1\n.param in_rest=0.404970441\nvnetin netin 0 dc {in_rest}\n"


@pytest.mark.parametrize("text", ["vnetin netin 0 dc {in_rest}\n", ".param in_rest=0.5\n.param in_rest=0.4\n",
                                  ".param in_rest=0.5 tiao_rest=0.5\n"])
def test_a_parameter_needs_exactly_one_line(text):
    with pytest.raises(FitError, match="in_rest"):
        fit.set_parameters(text, {"in_rest": 0.4}, "model_net.sp")


@pytest.mark.parametrize("deck", list(fit.BLOCK_DECKS))
def test_every_block_deck_takes_its_parameters(tmp_path, deck):
    values = {"low_range": 1, "in_rest": 0.41, "tiao_rest": 0.39}
    fit.write_deck(tmp_path, deck, tmp_path / "header.spice", tmp_path / "cells.spice", values)
    text = (tmp_path / deck).read_text()
    for name in fit.BLOCK_DECKS[deck]:
        assert re.findall(rf"^\.param {name}=(\S+)$", text, re.MULTILINE) == [f"{values[name]:g}"]
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert "set num_threads=1" in text


def test_low_range_leaves_out_the_post_amplifier_and_the_ambient_loop():
    assert set(fit.range_decks(False)) == set(fit.BLOCK_DECKS) - {fit.REST_DECK}
    assert set(fit.range_decks(True)) == {"model_chain.sp", "model_pre.sp", "model_net.sp"}


def fake_spice(monkeypatch, failing=None, rest=REST_ROW):
    """ngspice stood in for: each rest deck writes the given row, and the failing deck fails."""
    runs = []

    def run(folder, deck, log):
        # each deck runs alone in a folder named after it, under its range's folder
        assert Path(folder).name == Path(deck).stem and (Path(folder) / deck).is_file()
        runs.append((Path(folder).parent, deck))
        if deck == failing:
            raise FitError(f"ngspice failed on {deck}")
        if deck == fit.REST_DECK and rest is not None:
            (Path(folder) / "model_rest.dat").write_text(rest)

    monkeypatch.setattr(fit, "run_spice", run)
    return runs


def run_both_ranges(folder):
    folders = {folder: False, folder / fit.LOW_RANGE_FOLDER: True}
    fit.run_blocks(folders, folder / "header.spice", folder / "cells.spice")
    return folders


def test_block_runs_take_the_rest_levels_in_both_ranges(tmp_path, monkeypatch):
    runs = fake_spice(monkeypatch)
    low = tmp_path / fit.LOW_RANGE_FOLDER
    run_both_ranges(tmp_path)
    assert sorted(runs[:2]) == sorted([(tmp_path, fit.REST_DECK), (low, fit.REST_DECK)])
    assert sorted(runs[2:]) == sorted([(tmp_path, deck) for deck in fit.range_decks(False)]
                                      + [(low, deck) for deck in fit.range_decks(True)])
    net = (tmp_path / "model_net" / "model_net.sp").read_text()
    assert ".param in_rest=0.41\n" in net and ".param tiao_rest=0.39\n" in net
    assert ".param tiao_rest=0.39\n" in (tmp_path / "model_post" / "model_post.sp").read_text()
    assert ".param low_range=1\n" in (low / "model_chain" / "model_chain.sp").read_text()
    assert ".param low_range=0\n" in (tmp_path / "model_chain" / "model_chain.sp").read_text()
    # the data files come up to the range's folder, where the fit reads them
    assert (tmp_path / "model_rest.dat").is_file() and (low / "model_rest.dat").is_file()
    assert not (tmp_path / "model_rest" / "model_rest.dat").exists()


@pytest.mark.parametrize("failing", [fit.REST_DECK, "model_net.sp", "model_ambient.sp"])
def test_block_runs_fail_with_a_failed_simulation(tmp_path, monkeypatch, failing):
    runs = fake_spice(monkeypatch, failing)
    with pytest.raises(FitError, match=failing):
        run_both_ranges(tmp_path)
    if failing != fit.REST_DECK:
        assert len(runs) == 2 + len(fit.range_decks(False)) + len(fit.range_decks(True))


@pytest.mark.parametrize("rest", [None, REST_ROW.replace("4.1000000e-01", "4.1x000e-01"), REST_ROW.splitlines()[0]])
def test_block_runs_fail_without_rest_levels(tmp_path, monkeypatch, rest):
    fake_spice(monkeypatch, rest=rest)
    with pytest.raises((FitError, MeasureError)):
        run_both_ranges(tmp_path)


def test_fit_exits_non_zero_when_a_simulation_fails(tmp_path, monkeypatch):
    fake_spice(monkeypatch, "model_pre.sp")
    arguments = ["--dir", str(tmp_path), "--header", str(tmp_path / "header.spice"),
                 "--netlist", str(tmp_path / "cells.spice"), "--corner", "tt"]
    assert fit.main(arguments) == 1


def test_run_all_keeps_the_order_and_ends_every_task_before_failing(tmp_path):
    def touch(name):
        (tmp_path / name).write_text("")
        return name

    def fail():
        raise FitError("deck failed")

    names = [f"run{k}" for k in range(2 * fit.RUNS_AT_ONCE)]
    assert fit.run_all([(touch, (name,)) for name in names]) == names
    with pytest.raises(FitError, match="deck failed"):
        fit.run_all([(fail, ())] + [(touch, ("late" + name,)) for name in names])
    assert all((tmp_path / ("late" + name)).exists() for name in names)


def test_block_fit_reads_the_post_amplifier_rest_level(tmp_path):
    (tmp_path / "model_rest.dat").write_text(REST_ROW)
    with pytest.raises(MeasureError, match="model_out_rest.dat"):
        fit.fit_blocks(tmp_path)


def test_transistor_bandwidth_of_a_known_chain(tmp_path):
    frequency = np.geomspace(1e6, 3e9, 141)
    write_complex(tmp_path / "model_chain.dat", "zchain", frequency, -9.7e4 * pole_pair(frequency, 133e6, 1 / math.sqrt(2)))
    chain = fit.transistor_bandwidth(tmp_path)
    assert chain["zt_kohm"] == pytest.approx(97, rel=1e-5)
    assert chain["bw_mhz"] == pytest.approx(133, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing", "flat", "garbled"])
def test_transistor_bandwidth_fails_on_a_bad_table(tmp_path, damage):
    frequency = np.geomspace(1e6, 3e9, 141)
    chain = -9.7e4 * (np.ones_like(frequency) if damage == "flat" else pole_pair(frequency, 133e6, 0.7))
    if damage != "missing":
        write_complex(tmp_path / "model_chain.dat", "zchain", frequency, chain)
    if damage == "garbled":
        lines = (tmp_path / "model_chain.dat").read_text().splitlines()
        lines[60] = lines[60].replace("e", "x", 1)
        (tmp_path / "model_chain.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises((FitError, MeasureError)):
        fit.transistor_bandwidth(tmp_path)


# ambient loop

AMBIENT_FREQUENCY = np.geomspace(10, 10e6, 241)


def write_ambient(path, corner_hz, rows=None):
    """The ambient block run's table: a first-order high pass under a 50 kOhm pre-TIA with its pole at 300 MHz."""
    s = 2j * np.pi * AMBIENT_FREQUENCY
    zamb = -5e4 * s / (s + 2 * math.pi * corner_hz) * real_pole(AMBIENT_FREQUENCY, 300e6)
    write_complex(path / "model_ambient.dat", "zamb", AMBIENT_FREQUENCY, zamb)
    if rows is not None:
        lines = (path / "model_ambient.dat").read_text().splitlines()
        (path / "model_ambient.dat").write_text("\n".join(rows(lines)) + "\n")


@pytest.mark.parametrize("corner_hz", [1.3e3, 4.2e3, 26e3])
def test_ambient_fit_gives_the_corner_back(tmp_path, corner_hz):
    write_ambient(tmp_path, corner_hz)
    figures = fit.ambient_loop(tmp_path)
    assert figures == {"ambient_corner_khz": pytest.approx(corner_hz / 1e3, rel=0.01)}

    # and the model gets it in Hz
    figures = {**{figure: 1.0 for figure, _ in fit.PARAMETERS.values()}, **figures}
    written = re.search(r"^localparam real AMBIENT_HZ = (\S+);$", fit.parameter_file(figures, "tt"), re.MULTILINE)
    assert float(written.group(1)) == pytest.approx(corner_hz, rel=0.01)


@pytest.mark.parametrize("damage", ["garbled", "missing", "flat", "short", "reversed"])
def test_ambient_fit_fails_on_a_bad_table(tmp_path, damage):
    if damage == "garbled":
        write_ambient(tmp_path, 4.2e3, lambda lines: lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:])
    elif damage == "flat":
        write_complex(tmp_path / "model_ambient.dat", "zamb", AMBIENT_FREQUENCY, -5e4 * np.ones_like(AMBIENT_FREQUENCY))
    elif damage == "short":
        write_ambient(tmp_path, 4.2e3, lambda lines: lines[:150])
    elif damage == "reversed":
        write_ambient(tmp_path, 4.2e3, lambda lines: lines[:1] + lines[:0:-1])
    with pytest.raises((FitError, MeasureError)):
        fit.ambient_loop(tmp_path)


# reading

def test_read_columns_pairs_real_and_imaginary(tmp_path):
    values = (1 + 2j) * np.ones(5)
    write_complex(tmp_path / "x.dat", "zt", FREQUENCY[:5], values)
    frequency, columns = fit.read_columns(tmp_path / "x.dat", ["zt"])
    assert columns["zt"][0] == 1 + 2j
    assert frequency[0] == FREQUENCY[0]


def test_read_columns_fails_on_a_missing_vector(tmp_path):
    write_complex(tmp_path / "x.dat", "zt", FREQUENCY[:5], np.ones(5))
    with pytest.raises(MeasureError, match="no column 'hpost'"):
        fit.read_columns(tmp_path / "x.dat", ["hpost"])


def test_read_columns_fails_on_a_garbled_value():
    with pytest.raises(MeasureError):
        fit.read_columns(CASES / "model_net_garbled.dat", ["ynet"])


def test_operating_point_row_needs_every_value():
    with pytest.raises(FitError, match="out_rest"):
        fit.read_row(CASES / "model_op_short.dat", ["in_rest", "tiao_rest", "out_rest"])


def test_pulse_file_fails_on_a_missing_record(tmp_path):
    (tmp_path / "pulses.dat").write_text("pulse time out tiao\n" + "".join(f"0 {k}e-9 0.4 0.4\n" for k in range(5)))
    with pytest.raises(FitError, match="pulse 1"):
        fit.read_pulses(tmp_path / "pulses.dat", 2)


# record measurements

def test_compression_point_interpolates_the_one_db_knee():
    currents = np.array([1.0, 2.0, 3.0, 4.0])
    small = 100e3
    zt = np.array([small, small, small * 10 ** (-0.5 / 20), small * 10 ** (-1.5 / 20)])
    knee = records.compression_point(currents, zt)
    assert 3.0 < knee < 4.0
    assert knee == pytest.approx(3.5, abs=0.01)


def test_compression_point_absent_when_flat():
    assert records.compression_point(np.array([1.0, 2.0]), np.array([1e5, 1e5])) is None


@pytest.mark.parametrize("times", [[3e-9, 2e-9, 1e-9], [1e-9, 2e-9, 3e-9]])
def test_walk_spread_in_both_orders(times):
    currents = np.array([0.2, 2.0, 50.0])
    spread, slowest, fastest = records.walk(currents, np.array(times))
    assert spread == pytest.approx(2e-9)
    assert slowest == currents[int(np.argmax(times))]
    assert fastest == currents[int(np.argmin(times))]


@pytest.mark.parametrize("low_range, level", [(False, "0"), (True, "1")])
def test_record_pulse_deck_sets_amplitude_and_range(tmp_path, low_range, level):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = records.pulse_deck(header, netlist, 16e-6, low_range)
    assert re.findall(r"^\.param amplitude=(\S+)$", text, flags=re.MULTILINE) == ["1.6e-05"]
    assert re.findall(r"^\.param low_range=(\S+)$", text, flags=re.MULTILINE) == [level]


def test_record_pulse_deck_fails_without_its_range_line(tmp_path, monkeypatch):
    deck = tmp_path / "record_pulse.sp"
    deck.write_text(records.PULSE_DECK.read_text().replace(".param low_range=0", "* no range"))
    monkeypatch.setattr(records, "PULSE_DECK", deck)
    with pytest.raises(FitError, match="low_range"):
        records.pulse_deck(tmp_path / "h", tmp_path / "n", 2e-6, True)


def soft_clip(knee_ua):
    """Transimpedance of a soft clipper whose 1 dB point is knee_ua, with the currents it was asked for."""
    a0 = knee_ua / math.sqrt(10 ** 0.1 - 1)
    asked = []

    def zt_of(currents):
        asked.extend(currents)
        return [100e3 / math.sqrt(1 + (a / a0) ** 2) for a in currents]
    return zt_of, asked


@pytest.mark.parametrize("guess", [4.7, 2.0, 9.0])
def test_find_compression_brackets_the_knee_from_either_side(guess):
    zt_of, asked = soft_clip(4.7)
    knee = records.find_compression(zt_of, 0.1, guess)
    assert knee == pytest.approx(4.7, rel=0.02)
    assert len(asked) <= 12


def test_find_compression_tells_two_knees_apart():
    low, _ = soft_clip(3.0)
    high, _ = soft_clip(6.0)
    assert records.find_compression(low, 0.1, 4.5) == pytest.approx(3.0, rel=0.02)
    assert records.find_compression(high, 0.1, 4.5) == pytest.approx(6.0, rel=0.02)


def test_find_compression_fails_without_a_knee():
    with pytest.raises(MeasureError, match="no 1 dB compression"):
        records.find_compression(lambda currents: [1e5 for _ in currents], 0.1, 4.0)


def test_crossing_of_a_ramp():
    time = np.linspace(0, 200e-9, 2001)
    out = 0.4 - np.clip((time - 50e-9) / 10e-9, 0, 1) * 0.1
    assert records.crossing(time, out) == pytest.approx(1e-9, abs=2e-11)
    assert records.crossing(time, out, threshold=50e-3) == pytest.approx(5e-9, abs=2e-11)


# the model in Icarus


FLAT = {
    "PRE_GAIN_OHM": 5e4, "PRE_PAIR_HZ": 100e6, "PRE_Q": 1 / math.sqrt(2), "PRE_INNER_HZ": 1e12,
    "LAG_ZERO_HZ": 200e6, "LAG_POLE_HZ": 200e6, "POST_DC_GAIN": 2.0, "SHELF_ZERO_HZ": 50e3,
    "SHELF_POLE_HZ": 50e3, "POST_POLE_HZ": 1e12, "POST_PAIR_HZ": 1e12, "POST_Q": 0.5,
    "TIAO_REST_V": 0.4, "TIAO_MIN_V": 0.05, "OUT_REST_V": 0.4, "OUT_MIN_V": 0.02, "OUT_MAX_V": 0.8,
    "NOISE_A_RTHZ": 1e-12,
    "PRE_GAIN_LOW_OHM": 1.25e4, "PRE_PAIR_LOW_HZ": 100e6, "PRE_Q_LOW": 1 / math.sqrt(2), "PRE_INNER_LOW_HZ": 1e12,
    "LAG_ZERO_LOW_HZ": 200e6, "LAG_POLE_LOW_HZ": 200e6, "TIAO_MIN_LOW_V": 0.05, "NOISE_LOW_A_RTHZ": 1e-12,
    "AMBIENT_HZ": 0.0,
}


def declared_defaults():
    text = (ROOT / "model" / "doctia_model.sv").read_text()
    values = dict(re.findall(r"parameter real (\w+) = ([-+.\deE]+)", text))
    values.pop("STEP_S")
    return {name: float(value) for name, value in values.items()}


def build(tmp_path, **changes):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    values = dict(FLAT, **changes)
    text = "".join(f"localparam real {name} = {value!r};\n" for name, value in values.items())
    return fit.compile_model(tmp_path, text)


def test_model_butterworth_bandwidth_and_gain(tmp_path):
    image = build(tmp_path)
    result = fit.model_bandwidth(tmp_path, image, 100e6)
    assert result["bw_model_mhz"] == pytest.approx(100, rel=0.02)
    assert result["zt_model_kohm"] == pytest.approx(100, rel=0.01)


def test_model_lag_lifts_the_edge(tmp_path):
    image = build(tmp_path, LAG_ZERO_HZ=100e6, LAG_POLE_HZ=200e6)
    assert fit.model_bandwidth(tmp_path, image, 100e6)["bw_model_mhz"] > 110


def test_model_pulse_falls_by_its_transimpedance(tmp_path):
    image = build(tmp_path)
    (time, out, tiao), = fit.model_pulses(tmp_path, image, [1e-6])
    assert records.amplitude(time, out) == pytest.approx(0.1, rel=0.02)
    assert tiao.min() == pytest.approx(0.35, abs=2e-3)


def test_model_clips_at_its_levels(tmp_path):
    image = build(tmp_path)
    (_, out, tiao), = fit.model_pulses(tmp_path, image, [20e-6])
    assert out.min() == pytest.approx(0.02, abs=1e-9)
    assert tiao.min() == pytest.approx(0.05, abs=1e-9)


def test_model_noise_matches_its_density(tmp_path):
    image = build(tmp_path)
    (time, out, _), = fit.model_pulses(tmp_path, image, [0.0], noise=True)
    settled = time > 20e-9
    rms = np.std(out[settled])
    # Butterworth pair: noise bandwidth pi / (2 n sin(pi / 2n)) times f0, n = 2
    expected = 1e-12 * 1e5 * math.sqrt(math.pi / (4 * math.sin(math.pi / 4)) * 100e6)
    assert rms == pytest.approx(expected, rel=0.25)


def test_parameter_file_holds_both_ranges():
    assert set(fit.PARAMETERS) == set(declared_defaults())
    figures = {figure: 1.0 for figure, _ in fit.PARAMETERS.values()}
    text = fit.parameter_file(figures, "tt")
    written = re.findall(r"^localparam real (\w+) = ", text, re.MULTILINE)
    assert sorted(written) == sorted(fit.PARAMETERS)
    assert "PRE_GAIN_LOW_OHM" in written and "LAG_POLE_LOW_HZ" in written
    del figures["low_range_pre_gain_kohm"]
    with pytest.raises(FitError, match="low_range_pre_gain_kohm"):
        fit.parameter_file(figures, "tt")


def test_model_low_range_is_a_quarter_of_the_gain_with_nominal_defaults(tmp_path):
    defaults = declared_defaults()
    assert defaults["PRE_GAIN_OHM"] == 50e3 and defaults["PRE_GAIN_LOW_OHM"] == 12.5e3
    image = build(tmp_path, **defaults)
    (_, high_out, high_tiao), = fit.model_pulses(tmp_path, image, [1e-6])
    (time, low_out, low_tiao), = fit.model_pulses(tmp_path, image, [1e-6], low_range=True)
    rest = defaults["TIAO_REST_V"]
    assert rest - high_tiao.min() == pytest.approx(0.05, rel=0.02)
    assert rest - low_tiao.min() == pytest.approx(0.0125, rel=0.02)
    assert records.amplitude(time, high_out) / records.amplitude(time, low_out) == pytest.approx(4, rel=0.01)


def test_model_low_range_runs_on_its_own_set(tmp_path):
    image = build(tmp_path, PRE_PAIR_LOW_HZ=50e6, TIAO_MIN_LOW_V=0.1)
    high = fit.model_bandwidth(tmp_path, image, 100e6)
    low = fit.model_bandwidth(tmp_path, image, 50e6, low_range=True)
    assert high["bw_model_mhz"] == pytest.approx(100, rel=0.02)
    assert low["bw_model_mhz"] == pytest.approx(50, rel=0.02)
    assert low["zt_model_kohm"] == pytest.approx(25, rel=0.01)

    (_, _, tiao), = fit.model_pulses(tmp_path, image, [40e-6], low_range=True)
    assert tiao.min() == pytest.approx(0.1, abs=1e-9)
    (_, _, tiao), = fit.model_pulses(tmp_path, image, [40e-6])
    assert tiao.min() == pytest.approx(0.05, abs=1e-9)


def test_model_low_range_noise_scales_with_its_density(tmp_path):
    image = build(tmp_path, PRE_GAIN_LOW_OHM=5e4, NOISE_LOW_A_RTHZ=2e-12)
    (_, high, _), = fit.model_pulses(tmp_path, image, [0.0], noise=True)
    (_, low, _), = fit.model_pulses(tmp_path, image, [0.0], noise=True, low_range=True)
    # same seed and gain, so the two records differ by the density ratio alone
    assert np.std(low) / np.std(high) == pytest.approx(2, rel=1e-6)


AMBIENT_TEST_HZ = 1e6
AMBIENT_TAU_S = 1 / (2 * math.pi * AMBIENT_TEST_HZ)


def ambient_error(tmp_path, corner_hz, amplitude, span_s, hold_from_s=None):
    """TIAO's fall under its rest level after a step of ambient current, against time."""
    image = build(tmp_path, AMBIENT_HZ=corner_hz)
    (time, _, tiao), = fit.model_steps(tmp_path, image, [amplitude], span_s, hold_from_s)
    return time, FLAT["TIAO_REST_V"] - tiao


def test_model_default_corner_leaves_the_loop_open(tmp_path):
    assert declared_defaults()["AMBIENT_HZ"] == 0
    (tmp_path / "open").mkdir()
    (tmp_path / "held").mkdir()
    open_loop = build(tmp_path / "open", AMBIENT_HZ=0.0)
    held = build(tmp_path / "held", AMBIENT_HZ=AMBIENT_TEST_HZ)

    # a sink held from the start stays at zero, so the loop has no effect
    for noise in (False, True):
        (_, out, tiao), = fit.model_pulses(tmp_path / "open", open_loop, [1e-6], noise=noise)
        (_, held_out, held_tiao), = fit.model_pulses(tmp_path / "held", held, [1e-6], noise=noise, hold_from_s=0.0)
        assert np.array_equal(out, held_out) and np.array_equal(tiao, held_tiao)

    # open, the chain is DC-coupled and a steady current stays at TIAO
    time, error = ambient_error(tmp_path, 0.0, 1e-6, 200e-9)
    assert error[time > 50e-9] == pytest.approx(0.05, rel=1e-6)


def test_model_removes_a_steady_ambient_in_its_time_constant(tmp_path):
    time, error = ambient_error(tmp_path, AMBIENT_TEST_HZ, 1e-6, 6 * AMBIENT_TAU_S)
    step = FLAT["PRE_GAIN_OHM"] * 1e-6
    assert error.max() == pytest.approx(step, rel=0.05)
    fallen = fit.measure.first_crossing(time, error, step / math.e, float(time[np.argmax(error)]))
    assert fallen == pytest.approx(AMBIENT_TAU_S, rel=0.1)
    assert abs(error[-1]) < 0.01 * step


def test_model_hold_freezes_the_sink(tmp_path):
    step = FLAT["PRE_GAIN_OHM"] * 1e-6
    time, error = ambient_error(tmp_path, AMBIENT_TEST_HZ, 1e-6, 4 * AMBIENT_TAU_S, hold_from_s=AMBIENT_TAU_S)
    held = error[time > 1.1 * AMBIENT_TAU_S]
    assert held == pytest.approx(step / math.e, rel=0.05)
    assert np.ptp(held) < 1e-3 * step

    time, error = ambient_error(tmp_path, AMBIENT_TEST_HZ, 1e-6, 2 * AMBIENT_TAU_S, hold_from_s=0.0)
    assert error[time > 50e-9] == pytest.approx(step, rel=0.01)


def test_model_step_needs_a_span(tmp_path):
    image = build(tmp_path, AMBIENT_HZ=AMBIENT_TEST_HZ)
    (tmp_path / "steps.txt").write_text("1e-06\n")
    with pytest.raises(FitError, match="span"):
        fit.run_model(tmp_path, image, ["mode=step", "list=steps.txt", "result=steps.dat"])


def test_model_run_fails_on_an_empty_list(tmp_path):
    image = build(tmp_path)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(FitError):
        fit.run_model(tmp_path, image, ["mode=sweep", "list=empty.txt", "result=out.dat"])


def test_model_step_agrees_with_the_fit():
    text = (ROOT / "model" / "doctia_model_tb.sv").read_text()
    match = re.search(r"localparam real STEP_S = (\S+);", text)
    assert match and float(match.group(1)) == fit.MODEL_STEP_S


def test_model_lints_in_verilator():
    assert shutil.which("verilator"), "verilator is not on PATH"
    result = subprocess.run(["verilator", "--lint-only", "--timing", str(ROOT / "model" / "doctia_model.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
