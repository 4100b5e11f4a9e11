import importlib.util
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CASES = Path(__file__).resolve().parent / "cases"

PLOTS = ["zt", "zt_low", "pulse", "pulse_low", "noise", "loop", "psr"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LOW_RANGE = [f"{corner}_low_range_1" for corner in CORNERS]
BENCHES = {"ac": CORNERS + LOW_RANGE, "pulse": CORNERS, "noise": ["tt"], "loop": ["ff_cold"], "psr": CORNERS,
           "range_change": CORNERS}


# a machine without matplotlib must fail these tests, not skip them
def require_plotting():
    missing = [name for name in ("matplotlib", "PIL") if importlib.util.find_spec(name) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not installed, so the plots cannot be drawn: "
                    "pip install -r doc/requirements-plots.txt", pytrace=False)


# a run folder made from the cases

def make_run(folder, benches=BENCHES):
    for bench, corners in benches.items():
        for corner in corners:
            (folder / bench / corner).mkdir(parents=True)
            shutil.copy(CASES / f"plots_{bench}.dat", folder / bench / corner / f"{bench}.dat")
    return folder


def draw(tmp_path, *options, runs=None):
    require_plotting()
    runs = runs or make_run(tmp_path / "runs")
    out = tmp_path / "plots"
    result = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs), "--out", str(out),
                             "--label", "run T", *options], capture_output=True, text=True, timeout=120)
    return result, out


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path.name} is not a PNG"
    return struct.unpack(">II", header[16:24])


# drawing

def test_all_plots(tmp_path):
    result, out = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{name}.png" for name in PLOTS)
    for name in PLOTS:
        path = out / f"{name}.png"
        assert png_size(path) == (640, 400)
        assert 3_000 < path.stat().st_size < 80_000, f"{path.name} is {path.stat().st_size} bytes"


def test_only_named_plots(tmp_path):
    result, out = draw(tmp_path, "--only", "zt,pulse")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == ["pulse.png", "zt.png"]


def test_psr_from_its_own_run(tmp_path):
    runs = make_run(tmp_path / "runs", {bench: corners for bench, corners in BENCHES.items() if bench != "psr"})
    psr_runs = make_run(tmp_path / "psr_runs", {"psr": CORNERS})
    result, out = draw(tmp_path, "--psr-runs", str(psr_runs), runs=runs)
    assert result.returncode == 0, result.stderr
    assert (out / "psr.png").is_file()


def test_only_unknown_plot(tmp_path):
    result, out = draw(tmp_path, "--only", "zt,bode")
    assert result.returncode != 0
    assert "bode" in result.stderr
    assert not out.exists()


# refusals

def refused(result, out, path, reason):
    assert result.returncode == 1, result.stderr
    assert str(path) in result.stderr
    assert reason in result.stderr
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("bench, corner", [("ac", "ss_hot"), ("ac", "ss_hot_low_range_1"), ("pulse", "ss_hot"),
                                           ("psr", "ss_hot"), ("range_change", "ff_cold")])
def test_missing_corner(tmp_path, bench, corner):
    runs = make_run(tmp_path / "runs")
    shutil.rmtree(runs / bench / corner)
    result, out = draw(tmp_path, runs=runs)
    refused(result, out, runs / bench / corner / f"{bench}.dat", "no such file")


def test_missing_bench(tmp_path):
    runs = make_run(tmp_path / "runs")
    shutil.rmtree(runs / "psr")
    result, out = draw(tmp_path, runs=runs)
    refused(result, out, runs / "psr", "no such folder")


@pytest.mark.parametrize("bench, case, reason", [
    ("ac", "ac_truncated_row.dat", "expected 3 columns, found 2"),
    ("loop", "loop_text_in_number.dat", "is not a number"),
    ("noise", "noise_missing_header.dat", "missing header line"),
    ("pulse", "pulse_infinite_value.dat", "is not finite"),
    ("psr", "psr_supply_only.dat", "no column 'cathode_gain'"),
])
def test_garbled_file(tmp_path, bench, case, reason):
    runs = make_run(tmp_path / "runs")
    corner = BENCHES[bench][-1]
    path = runs / bench / corner / f"{bench}.dat"
    shutil.copy(CASES / case, path)
    result, out = draw(tmp_path, runs=runs)
    refused(result, out, path, reason)


def test_empty_file(tmp_path):
    runs = make_run(tmp_path / "runs")
    path = runs / "noise" / "tt" / "noise.dat"
    path.write_text("\n")
    result, out = draw(tmp_path, runs=runs)
    refused(result, out, path, "empty file")


def test_real_vector_where_complex(tmp_path):
    runs = make_run(tmp_path / "runs")
    path = runs / "ac" / "ff_cold" / "ac.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    result, out = draw(tmp_path, runs=runs)
    refused(result, out, path, "expected a complex vector")


def test_span_not_covered(tmp_path):
    runs = make_run(tmp_path / "runs")
    path = runs / "ac" / "tt" / "ac.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-4]) + "\n")
    result, out = draw(tmp_path, runs=runs)
    refused(result, out, path, "does not cover")


# the low-range pulse of the range_change record

def rewrite_column(path, column, change):
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{change(float(row[column])):.7e}"
    path.write_text("\n".join([lines[0]] + ["  ".join(row) for row in rows]) + "\n")


def test_low_range_pulse_aligned_to_its_start(tmp_path):
    require_plotting()
    sys.path.insert(0, str(SCRIPT.parent))
    import plots
    runs = make_run(tmp_path / "runs", {"range_change": CORNERS})
    curves = plots.load_pulse_low(runs)
    assert list(curves) == CORNERS
    time, change = curves["tt"]
    assert time[0] == pytest.approx(-15)
    assert time[-1] <= 210
    assert change[time == 0][0] == pytest.approx(0, abs=0.02)
    assert change.min() == pytest.approx(1e3 * (0.20890 - 0.404713), abs=0.01)


@pytest.mark.parametrize("column, change, reason", [
    (2, lambda value: 0.0, "not in the low range"),
    (4, lambda value: value / 4, "expected 8 uA"),
])
def test_low_range_pulse_of_the_wrong_kind(tmp_path, column, change, reason):
    runs = make_run(tmp_path / "runs")
    path = runs / "range_change" / "ss_cold" / "range_change.dat"
    rewrite_column(path, column, change)
    result, out = draw(tmp_path, runs=runs)
    refused(result, out, path, reason)


def test_low_range_record_without_current(tmp_path):
    runs = make_run(tmp_path / "runs")
    path = runs / "range_change" / "tt" / "range_change.dat"
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in path.read_text().splitlines()) + "\n")
    result, out = draw(tmp_path, runs=runs)
    refused(result, out, path, "no column 'i(vpd)'")
