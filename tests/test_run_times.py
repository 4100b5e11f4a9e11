import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "run_times.py"

sys.path.insert(0, str(ROOT / "tools"))
import run_times  # noqa: E402

START = 1_800_000_000


def make_run(folder, seconds, kind="run"):
    folder.mkdir(parents=True)
    log, start = folder / f"{kind}.log", folder / f"{kind}.log.cmd"
    start.write_text("cmd\n")
    log.write_text("log\n")
    os.utime(start, (START, START))
    os.utime(log, (START + seconds, START + seconds))


@pytest.mark.parametrize("first, second", [(30, 270), (270, 30)])
def test_sums_and_longest_in_either_order(tmp_path, first, second):
    make_run(tmp_path / "pulse" / "tt", first)
    make_run(tmp_path / "pulse" / "ss_cold", second)
    make_run(tmp_path / "model" / "tt", 600, kind="command")
    table = run_times.bench_times(tmp_path)
    assert table["pulse"]["runs"] == 2
    assert table["pulse"]["seconds"] == pytest.approx(300)
    assert table["pulse"]["longest"] == ("tt" if first > second else "ss_cold")
    assert table["pulse"]["longest_seconds"] == pytest.approx(270)
    assert table["model"]["seconds"] == pytest.approx(600)
    text = run_times.markdown(table)
    assert text.splitlines()[2].startswith("| model | 1 | 10.0 |")
    assert "| pulse | 2 | 5.0 | 4.50 (" in text
    assert text.splitlines()[-1] == "| all | 3 | 15.0 | |"


def test_log_older_than_its_start_fails(tmp_path):
    make_run(tmp_path / "ac" / "tt", -5)
    with pytest.raises(run_times.TimeError, match="older"):
        run_times.bench_times(tmp_path)


def test_run_without_its_log_fails(tmp_path):
    make_run(tmp_path / "ac" / "tt", 5)
    (tmp_path / "ac" / "tt" / "run.log").unlink()
    with pytest.raises(run_times.TimeError, match="no run.log"):
        run_times.bench_times(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none")], capture_output=True, text=True, timeout=30)
    assert result.returncode == 1 and "no such folder" in result.stderr
    with pytest.raises(run_times.TimeError, match="no bench folder"):
        run_times.bench_times(tmp_path)
    (tmp_path / "ac").mkdir()
    with pytest.raises(run_times.TimeError, match="no run folder"):
        run_times.bench_times(tmp_path)
