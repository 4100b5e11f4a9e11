import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "logic" / "flow_figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

FigureError = flow_figures.FigureError


def run(figures_dir, drc="flow_route_drc.rpt", log="flow_route.log"):
    return flow_figures.main([str(figures_dir), str(CASES / drc), str(CASES / log)])


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


# slack reports

def test_known_slack_is_read():
    text = (CASES / "flow_slack_known.rpt").read_text()
    assert flow_figures.read_slack(text, "known") == (2.2746, 0.3549)


@pytest.mark.parametrize(
    "name", ["flow_slack_garbled.rpt", "flow_slack_no_hold.rpt", "flow_slack_unconstrained.rpt"]
)
def test_bad_slack_report_fails(name):
    with pytest.raises(FigureError):
        flow_figures.read_slack((CASES / name).read_text(), name)


def test_worse_corner_is_picked_in_either_order():
    slow = (2.1, 0.4)
    fast = (6.5, 0.12)
    assert flow_figures.worst_slack({"slow": slow, "fast": fast}) == (2.1, 0.12)
    assert flow_figures.worst_slack({"fast": fast, "slow": slow}) == (2.1, 0.12)


# whole folders

def test_slow_corner_worse(capsys):
    assert run(CASES / "flow_slow_worse") == 0
    figures = printed(capsys)
    assert figures["setup_slack_ns"] == "2.1000"
    assert figures["hold_slack_ns"] == "0.4000"


def test_fast_corner_worse_for_hold(capsys):
    assert run(CASES / "flow_fast_worse") == 0
    figures = printed(capsys)
    assert figures["setup_slack_ns"] == "-0.0500"
    assert figures["hold_slack_ns"] == "0.1200"


def test_violations_add_up(capsys):
    assert run(CASES / "flow_slow_worse") == 0
    figures = printed(capsys)
    assert figures["drc_violations"] == "2"
    assert figures["violations"] == "3"
    assert figures["cells"] == "119"
    assert figures["cells_with_fill"] == "768"
    assert figures["area_um2"] == "1901.5"


def test_missing_corner_fails(tmp_path, capsys):
    shutil.copytree(CASES / "flow_slow_worse", tmp_path / "figures")
    (tmp_path / "figures" / "fast_slack.rpt").unlink()
    assert run(tmp_path / "figures") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "fast_slack.rpt is missing" in captured.err


def test_missing_design_figure_fails(tmp_path, capsys):
    shutil.copytree(CASES / "flow_slow_worse", tmp_path / "figures")
    shutil.copy(CASES / "flow_design_no_area.rpt", tmp_path / "figures" / "design.rpt")
    assert run(tmp_path / "figures") == 1
    assert capsys.readouterr().out == ""


def test_unfinished_route_fails(capsys):
    assert run(CASES / "flow_slow_worse", log="flow_route_stopped.log") == 1
    assert "did not complete" in capsys.readouterr().err


def test_drc_report_against_log(tmp_path, capsys):
    empty = tmp_path / "empty_drc.rpt"
    empty.write_text("")
    assert run(CASES / "flow_slow_worse", drc=empty) == 1
    assert "route log ends with 2" in capsys.readouterr().err
