import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import spec_rows  # noqa: E402
from spec_rows import PointError  # noqa: E402

ROW = {"name": "margin", "figure": "ambloop.pm_deg", "min": 45, "unit": "deg",
       "at": {"acq": 1, "low_range": [0, 1], "ambient_current": ["0.5u", "20u"]}}
CORNERS = ["tt", "ss_cold"]
# log lines as a run of the ambloop bench writes them
FIGURES = "pm_deg = {value}\ncrossover_khz = 31.855\na0_db = 27.956\n"
NO_OP = ("Error: Transient op failed, timestep too small\n"
         "Error: The operating point could not be simulated successfully.\n")
NO_CROSSING = "measure.py: ambloop: abs(T) never falls through 1 within the data\n"


def write_point(spec, name, post=None, run="Circuit: ambloop\n"):
    folder = spec / "ambloop" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


@pytest.fixture
def spec(tmp_path):
    values = {("tt", "0.5u", 0): 89.9, ("tt", "0.5u", 1): 106.0, ("tt", "20u", 0): -22.2, ("tt", "20u", 1): 77.2,
              ("ss_cold", "20u", 0): 76.3}
    for corner in CORNERS:
        for light in ("0.5u", "20u"):
            for low in (0, 1):
                name = f"{corner}_acq_1.0_ambient_current_{light}_low_range_{low:.1f}"
                if (corner, light, low) in values:
                    write_point(tmp_path, name, FIGURES.format(value=values[corner, light, low]))
                elif low == 0:
                    write_point(tmp_path, name, NO_CROSSING)
                else:
                    write_point(tmp_path, name, run=NO_OP)
    # another row's runs of the same bench, which carry fewer conditions
    write_point(tmp_path, "tt_ambient_current_20u_low_range_0.0", FIGURES.format(value=88.0))
    return tmp_path


def test_every_point_is_read_in_corner_and_condition_order(spec):
    points = spec_rows.points(spec, ROW, CORNERS)
    assert [point.where() for point in points[:2]] == ["tt acq=1 ambient_current=0.5u low_range=0",
                                                       "tt acq=1 ambient_current=0.5u low_range=1"]
    assert [point.value for point in points] == [89.9, 106.0, -22.2, 77.2, None, None, 76.3, None]
    assert [point.cause for point in points[4:]] == [spec_rows.NO_CROSSING, spec_rows.NO_OPERATING_POINT, None,
                                                    spec_rows.NO_OPERATING_POINT]


@pytest.mark.parametrize("row, expected", [(ROW, -22.2), ({**ROW, "min": -100, "max": 80}, 106.0)])
def test_worst_of_each_limit(spec, row, expected):
    points = spec_rows.points(spec, row, CORNERS)
    assert spec_rows.worst(row, points).value == expected


@pytest.mark.parametrize("values", [[50, -22.2, 106], [106, -22.2, 50], [-22.2, 50, 106]])
def test_worst_in_every_order(values):
    points = [spec_rows.Point("tt", {}, value, None) for value in values] + [spec_rows.Point("tt", {}, None, "x")]
    assert spec_rows.worst(ROW, points).value == -22.2
    assert spec_rows.missed(ROW, points)
    assert not spec_rows.missed(ROW, [point for point in points if point.value != -22.2])


def test_no_folder_of_the_row_gives_none(tmp_path):
    assert spec_rows.points(tmp_path, ROW, CORNERS) is None
    write_point(tmp_path, "tt_ambient_current_20u_low_range_0.0", FIGURES.format(value=88.0))
    assert spec_rows.points(tmp_path, ROW, CORNERS) is None


def test_a_missing_point_fails(spec):
    for path in (spec / "ambloop" / "ss_cold_acq_1.0_ambient_current_20u_low_range_1.0").iterdir():
        path.unlink()
    (spec / "ambloop" / "ss_cold_acq_1.0_ambient_current_20u_low_range_1.0").rmdir()
    with pytest.raises(PointError, match="no run folder at ss_cold acq=1 ambient_current=20u low_range=1"):
        spec_rows.points(spec, ROW, CORNERS)


def test_a_point_twice_fails(spec):
    write_point(spec, "tt_acq_1_ambient_current_20u_low_range_0", FIGURES.format(value=1.0))
    with pytest.raises(PointError, match="same point"):
        spec_rows.points(spec, ROW, CORNERS)


@pytest.mark.parametrize("post, run, message", [
    ("pm_deg = fast\n", "", "not a number"),
    ("pm_deg = nan\n", "", "not finite"),
    ("", "", "no known cause"),
    ("measure.py: ambloop: loop gain phase at the lowest frequency is 120.0 deg\n", "", "no known cause"),
    (None, "Error: no such vector t\n", "no known cause"),
])
def test_garbled_or_unexplained_point_fails(spec, post, run, message):
    folder = spec / "ambloop" / "tt_acq_1.0_ambient_current_20u_low_range_0.0"
    (folder / "post.log").unlink()
    if post is not None:
        (folder / "post.log").write_text(post)
    (folder / "run.log").write_text(run)
    with pytest.raises(PointError, match=message):
        spec_rows.points(spec, ROW, CORNERS)


def test_mismatch_rows_are_refused(spec):
    with pytest.raises(PointError, match="samples"):
        spec_rows.points(spec, dict(ROW, samples=16), CORNERS)


def test_a_row_of_its_own_corners(spec):
    points = spec_rows.points(spec, dict(ROW, corners=["ss_cold"]), CORNERS)
    assert {point.corner for point in points} == {"ss_cold"}


@pytest.mark.parametrize("at, expected", [({"ambient_current": "5u"}, "noise (5 uA of steady light)"),
                                          ({"ambient_current": ["5u", "20u"]}, "noise"),
                                          ({"low_range": 1, "AMBIENT_CURRENT": "20u"}, "noise (20 uA of steady light)"),
                                          ({}, "noise")])
def test_label_names_one_level_of_light(at, expected):
    assert spec_rows.label({"name": "noise", "at": at}) == expected


def test_configuration_with_its_includes(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\n[[corner]]\nname = "ff_hot"\n[[spec]]\nname = "gain"\nfigure = "ac.g"\nmin = 1\n')
    (tmp_path / "signoff" / "chain.toml").write_text(
        'include = "signoff/limits.toml"\n[[spec]]\nname = "noise"\nfigure = "noise.n"\nmax = 3\n')
    rows, corners = spec_rows.read_config(tmp_path / "signoff" / "chain.toml")
    assert set(rows) == {"gain", "noise"} and corners == ["tt", "ff_hot"]
    with pytest.raises(PointError, match="no such file"):
        spec_rows.read_config(tmp_path / "none.toml")


def test_command_line(spec, tmp_path):
    config = tmp_path / "chain.toml"
    config.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_cold"\n[[spec]]\nname = "margin"\n'
                      'figure = "ambloop.pm_deg"\nmin = 45\n'
                      'at = {acq = 1, low_range = [0, 1], ambient_current = ["0.5u", "20u"]}\n')
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "spec_rows.py"), str(config), str(spec), "margin"],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2] == "tt acq=1 ambient_current=20u low_range=0: -22.2"
    assert result.stdout.splitlines()[5] == "ss_cold acq=1 ambient_current=0.5u low_range=1: no operating point"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "spec_rows.py"), str(config), str(spec), "none"],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1 and "no row none" in result.stderr
