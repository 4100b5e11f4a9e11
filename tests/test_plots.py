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

PLOTS = ["zt", "pulse", "noise", "loop", "psr"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BENCHES = {"ac": CORNERS, "pulse": CORNERS, "noise": ["tt"], "loop": ["ff_cold"], "psr": CORNERS}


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
    runs = make_run(tmp_path / "runs", {bench: BENCHES[bench] for bench in ("ac", "pulse", "noise", "loop")})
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


@pytest.mark.parametrize("bench", ["ac", "pulse", "psr"])
def test_missing_corner(tmp_path, bench):
    runs = make_run(tmp_path / "runs")
    shutil.rmtree(runs / bench / "ss_hot")
    result, out = draw(tmp_path, runs=runs)
    refused(result, out, runs / bench / "ss_hot" / f"{bench}.dat", "no such file")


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
