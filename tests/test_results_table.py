import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "results_table.py"
CASE = Path(__file__).resolve().parent / "cases" / "results"

sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402


@pytest.fixture
def run(tmp_path):
    for name in ("limits.toml", "chain.toml", "values.csv", "table.md"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def test_known_rows(run):
    lines = results_table.table(run / "chain.toml", run).splitlines()
    assert lines[2] == "| gain | at least 80, at most 125 kOhm | 96.9 | 87.2 | ff_cold | met |"
    assert lines[3] == "| amplitude | at least 160 mV | 190.4 to 192.5 | 190.4 | tt sample 2 | met |"
    assert lines[4] == "| settling | at most 2 us |  |  |  | not measured |"


def test_row_missing_from_the_configuration_fails(run):
    (run / "chain.toml").write_text((run / "chain.toml").read_text().replace('about = "pulse amplitude"', 'about = "other"'))
    with pytest.raises(results_table.TableError, match="not in"):
        results_table.table(run / "chain.toml", run)


def test_worst_where_no_value_lies_fails(run):
    (run / "table.md").write_text((run / "table.md").read_text().replace("| ff_cold |", "| ss_hot |"))
    with pytest.raises(results_table.TableError, match="ss_hot"):
        results_table.table(run / "chain.toml", run)


def test_garbled_value_fails(run):
    (run / "values.csv").write_text((run / "values.csv").read_text().replace("87.2", "8x.2"))
    with pytest.raises(results_table.TableError, match="not a number"):
        results_table.table(run / "chain.toml", run)


def test_missing_files_fail(run):
    (run / "table.md").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(run / "chain.toml"), str(run)], capture_output=True, text=True, timeout=30)
    assert result.returncode == 1 and "table.md: no such file" in result.stderr
    with pytest.raises(results_table.TableError, match="no such file"):
        results_table.table(run / "none.toml", run)


def write_margin_runs(run, ff_hot_high):
    for corner, low, text in (("tt", 0, "pm_deg = 80.0\n"), ("tt", 1, "pm_deg = 70.0\n"), ("ff_hot", 0, ff_hot_high),
                              ("ff_hot", 1, None)):
        folder = run / "ambloop" / f"{corner}_acq_1.0_low_range_{low:.1f}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Error: The operating point could not be simulated successfully.\n"
                                        if text is None else "Circuit: ambloop\n")
        if text is not None:
            (folder / "post.log").write_text(text)


def test_unmeasured_row_without_run_folders_stays_not_measured(run):
    assert results_table.table(run / "chain.toml", run).splitlines()[5] == "| margin | at least 45 deg |  |  |  | not measured |"


def test_unmeasured_row_is_read_from_its_run_folders(run):
    write_margin_runs(run, "pm_deg = -22.2\n")
    assert results_table.table(run / "chain.toml", run).splitlines()[5] == (
        "| margin | at least 45 deg | 70 to 80 | -22.2 | ff_hot acq=1 low_range=0 | missed, no figure at 1 of 4 points |")


def test_unmeasured_row_with_an_unexplained_run_fails(run):
    write_margin_runs(run, "measure.py: ambloop: loop gain phase at the lowest frequency is 120.0 deg\n")
    with pytest.raises(results_table.TableError, match="no known cause"):
        results_table.table(run / "chain.toml", run)


def test_row_under_one_light_names_it(run):
    assert results_table.table(run / "chain.toml", run).splitlines()[6] == (
        "| noise (5 uA of steady light) | at most 3 pA/rtHz | 2.09 | 2.09 | tt ambient_current=5u | met |")
