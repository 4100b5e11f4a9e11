import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def test_figures_are_read_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: fitted\nbw_error_pct = 0.83\nlag_pole_mhz = 227.7\n")
    assert datasheet.read_figures(log) == {"bw_error_pct": 0.83, "lag_pole_mhz": 227.7}


@pytest.mark.parametrize("text", ["bw_error_pct = 0.8x3\n", "bw_error_pct = nan\n", "no figures here\n"])
def test_garbled_or_empty_log_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_figures(tmp_path / "command.log")


@pytest.mark.parametrize("found", [{"tt": 97.0, "ff_cold": 87.3}, {"ff_cold": 87.3, "tt": 97.0}])
def test_worst_of_a_lower_limit_in_both_orders(found):
    assert datasheet.worst({"min": 80, "max": 125}, found) == ("ff_cold", 87.3)


@pytest.mark.parametrize("found", [{"tt": 3.8, "ss_hot": 6.1}, {"ss_hot": 6.1, "tt": 3.8}])
def test_worst_of_an_upper_limit_in_both_orders(found):
    assert datasheet.worst({"max": 9}, found) == ("ss_hot", 6.1)


def test_limit_text():
    assert datasheet.limit_text({"min": 80, "max": 125, "unit": "kOhm"}) == "80.0 to 125 kOhm"
    assert datasheet.limit_text({"min": 50, "unit": "MHz"}) == "at least 50.0 MHz"
    assert datasheet.limit_text({"max": 0, "unit": "dB"}) == "at most 0 dB"


def test_values_without_a_number_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbandwidth,tt,fast,MHz,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_row_without_a_value_fails():
    rows = [{"name": "bandwidth", "figure": "ac.bw_mhz", "min": 50, "unit": "MHz"}]
    with pytest.raises(DatasheetError, match="bandwidth"):
        datasheet.rows_section(rows, {})
