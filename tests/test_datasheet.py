import json
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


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


def test_figure_that_a_log_lacks_names_the_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("vq_v = 0.405\n")
    with pytest.raises(DatasheetError, match="post.log: no baseline"):
        datasheet.read_figures(log)["baseline"]


@pytest.mark.parametrize("found", [{"tt": 97.0, "ff_cold": 87.3}, {"ff_cold": 87.3, "tt": 97.0}])
def test_worst_of_a_lower_limit_in_both_orders(found):
    assert datasheet.worst({"min": 80, "max": 125}, found) == ("ff_cold", 87.3)


@pytest.mark.parametrize("found", [{"tt": 3.8, "ss_hot": 6.1}, {"ss_hot": 6.1, "tt": 3.8}])
def test_worst_of_an_upper_limit_in_both_orders(found):
    assert datasheet.worst({"max": 9}, found) == ("ss_hot", 6.1)


def test_limit_text():
    assert datasheet.limit_text({"min": 80, "max": 125, "unit": "kOhm"}) == "80 to 125 kOhm"
    assert datasheet.limit_text({"min": 20, "max": 31.25, "unit": "kOhm"}) == "20 to 31.25 kOhm"
    assert datasheet.limit_text({"min": 50, "unit": "MHz"}) == "at least 50 MHz"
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


def test_row_without_a_value_listed_as_pending_is_shown_open():
    rows = [{"name": "bandwidth", "figure": "ac.bw_mhz", "min": 50, "unit": "MHz"},
            {"name": "rise_time", "figure": "pulse.rise_ns", "max": 9, "unit": "ns"}]
    values = {"rise_time": {"tt": 3.9, "ss_hot": 6.3}}
    found = cells(datasheet.rows_section(rows, values, pending={"bandwidth"}))
    assert found["bandwidth"]["status"] == "open, signoff/pending"
    assert found["bandwidth"]["worst (where)"] == "not measured"
    assert found["rise_time"]["worst (where)"] == "6.30 (ss_hot)"
    with pytest.raises(DatasheetError, match="bandwidth"):
        datasheet.rows_section(rows, values, pending={"rise_time"})


def test_pending_rows_are_read_for_their_configuration(tmp_path):
    path = tmp_path / "pending"
    path.write_text("doctia:spec:ambient_acquisition_phase_margin  reason\nmacro:spec:macro_bandwidth  not built\n"
                    "ambient_layout  not drawn\n")
    assert datasheet.read_pending(path) == {"ambient_acquisition_phase_margin"}
    with pytest.raises(DatasheetError):
        datasheet.read_pending(tmp_path / "none")


def spec_rows(*names):
    rows = datasheet.read_rows()
    named = {row["name"]: row for origin in ("specification", "project") for row in rows[origin]}
    return [named[name] for name in names]


# places in values.csv

@pytest.mark.parametrize("text, expected", [
    ("tt", ("tt", {}, None)),
    ("tt sample 14", ("tt", {}, 14)),
    ("ff_hot low_range=1", ("ff_hot", {"low_range": "1"}, None)),
    ("tt low_range=1 photocurrent=8u sample 3", ("tt", {"low_range": "1", "photocurrent": "8u"}, 3)),
    ("tt ambient_current=20u, sigma of 16 samples", ("tt", {"ambient_current": "20u"}, "sigma of 16 samples")),
])
def test_where_is_read(text, expected):
    assert datasheet.parse_where(text) == expected


@pytest.mark.parametrize("text", ["", "low_range=1 tt", "tt sample", "tt sample x", "tt low_range=",
                                  "tt, sigma", "tt sample 2, sigma of 16 samples"])
def test_garbled_where_fails(text):
    with pytest.raises(DatasheetError):
        datasheet.parse_where(text)


@pytest.mark.parametrize("wanted, found, same", [
    ([0, 1], "1", True), ([0, 1], "2", False), (["0.5u", "20u"], "20u", True), (["0.5u", "20u"], "5u", False),
    ("1", "1.0", True)])
def test_a_condition_list_holds_each_of_its_values(wanted, found, same):
    assert datasheet.same_condition(wanted, found) is same


def test_a_row_over_both_ranges_stays_with_the_high_range():
    assert datasheet.row_group({"name": "ambient_loop_phase_margin", "figure": "ambloop.pm_deg",
                                "at": {"low_range": [0, 1]}}) == "high"
    assert datasheet.row_group({"name": "ambient_x", "figure": "ac.zt", "at": {"low_range": 1}}) == "low"


def cells(text):
    """The body of a generated table, as {first cell: {column: cell}}."""
    lines = text.splitlines()
    spans = [(match.start(), match.end()) for match in re.finditer(r"=+", lines[0])]
    split = [[line[start:end if k < len(spans) - 1 else None].strip() for k, (start, end) in enumerate(spans)]
             for line in lines]
    header = split[1]
    return {row[0]: dict(zip(header, row)) for row in split[3:-1]}


def test_low_range_rows_read_at_their_conditions():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    found = cells(datasheet.rows_section(spec_rows("low_range_transimpedance", "low_range_pulse_amplitude"), values))
    assert found["low_range_transimpedance"]["typical"] == "24.7"
    assert found["low_range_transimpedance"]["worst (where)"] == "22.4 (ff_hot)"
    assert found["low_range_pulse_amplitude"]["typical"] == "195"
    assert found["low_range_pulse_amplitude"]["worst (where)"] == "194 (tt sample 2)"


def test_samples_and_single_corner_rows_read_right():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    amplitude, crossover, transimpedance = spec_rows("pulse_amplitude", "pretia_crossover", "transimpedance")
    rows = [amplitude, dict(crossover, origin="project"), transimpedance]
    found = cells(datasheet.rows_section(rows, values))
    assert found["pulse_amplitude"]["typical"] == "192"
    assert found["pulse_amplitude"]["worst (where)"] == "190 (tt sample 2)"
    assert found["pretia_crossover"]["typical"] == ""
    assert found["pretia_crossover"]["worst (where)"] == "184 (ff_cold)"
    assert found["pretia_crossover"]["kind"] == "project"
    assert found["transimpedance"]["typical"] == "97.0"


def test_low_range_row_without_its_condition_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "datasheet_values.csv").read_text().replace("tt low_range=1,24.7", "tt,24.7"))
    with pytest.raises(DatasheetError, match="low_range_transimpedance"):
        datasheet.rows_section(spec_rows("low_range_transimpedance"), datasheet.read_values(path))


def test_rows_are_grouped_by_range():
    groups = {row["name"]: datasheet.row_group(row) for row in spec_rows(
        "bandwidth", "low_range_bandwidth", "low_range_input_noise", "low_range_model_bandwidth",
        "flow_setup_slack", "logic_bench", "range_ready_after_settling", "powerup_settling")}
    assert groups == {"bandwidth": "high", "low_range_bandwidth": "low", "low_range_input_noise": "low",
                      "low_range_model_bandwidth": "low", "flow_setup_slack": "logic", "logic_bench": "logic",
                      "range_ready_after_settling": "logic", "powerup_settling": "high"}
    assert datasheet.row_group({"name": "gain", "figure": "ac.zt_kohm", "at": {"low_range": 1}}) == "low"


# logic

def test_holdoffs_are_read_without_comments():
    found = datasheet.read_parameters(CASES / "gain_ctrl_holdoffs.sv", ("HOLDOFF", "POWERUP_HOLDOFF"))
    assert found == {"HOLDOFF": 150, "POWERUP_HOLDOFF": 900}
    assert datasheet.cycles_text(found["HOLDOFF"]) == "150 cycles (1.5 us at 100 MHz)"


def test_missing_holdoff_fails():
    with pytest.raises(DatasheetError, match="POWERUP_HOLDOFF"):
        datasheet.read_parameters(CASES / "gain_ctrl_no_powerup.sv", ("HOLDOFF", "POWERUP_HOLDOFF"))


def test_holdoffs_of_the_design():
    found = datasheet.read_parameters(datasheet.LOGIC, ("HOLDOFF", "POWERUP_HOLDOFF"))
    assert found["HOLDOFF"] > 0 and found["POWERUP_HOLDOFF"] > found["HOLDOFF"]


def one_run(folder, bench, case, where="tt", log="command.log"):
    (folder / bench / where).mkdir(parents=True)
    shutil.copy(CASES / case, folder / bench / where / log)
    return folder


def test_flow_and_logic_figures(tmp_path):
    runs = one_run(one_run(tmp_path, "flow", "datasheet_flow.log"), "logic", "datasheet_logic.log")
    text, figures = datasheet.flow_section(runs)
    assert figures["core_area_um2"] == 10287.6
    assert "10287.6" in text and "2.29" in text
    assert datasheet.logic_bench(runs) == {"failures": 0, "reset_unknowns": 0}


def test_flow_figure_missing_fails(tmp_path):
    runs = one_run(tmp_path, "flow", "datasheet_flow.log")
    log = runs / "flow" / "tt" / "command.log"
    log.write_text(log.read_text().replace("hold_slack_ns", "hold_slack"))
    with pytest.raises(DatasheetError, match="hold_slack_ns"):
        datasheet.flow_section(runs)


def test_flow_without_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="one run folder"):
        datasheet.flow_section(tmp_path)


# range change and model

def test_range_change_at_every_corner(tmp_path):
    for corner in CORNERS:
        one_run(tmp_path, "range_change", "datasheet_range_change.log", corner, "post.log")
    found = cells(datasheet.range_change_section(tmp_path))
    assert list(found) == CORNERS
    assert found["tt"]["8 uA low (mV)"] == "195"
    assert found["tt"]["settle, to high (ns)"] == "15.9"
    assert found["tt"]["READY margin (us)"] == "1.98"
    assert found["tt"]["kick, to low (mV)"] == "-242"
    assert found["tt"]["kick, to high (mV)"] == "358"


def test_range_change_corner_missing_fails(tmp_path):
    for corner in CORNERS[:-1]:
        one_run(tmp_path, "range_change", "datasheet_range_change.log", corner, "post.log")
    with pytest.raises(DatasheetError, match="ff_hot"):
        datasheet.range_change_section(tmp_path)


def test_model_in_both_ranges(tmp_path):
    for corner in CORNERS:
        one_run(tmp_path, "model", "datasheet_model.log", corner)
    high, low = datasheet.model_section(tmp_path)
    assert "49.0" in next(line for line in high.splitlines() if line.startswith("pre-TIA gain"))
    assert "12.5" in next(line for line in low.splitlines() if line.startswith("pre-TIA gain"))


def test_model_low_range_figure_missing_fails(tmp_path):
    for corner in CORNERS:
        one_run(tmp_path, "model", "datasheet_model.log", corner)
    log = tmp_path / "model" / "ss_hot" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "low_range_pre_q" not in line))
    with pytest.raises(DatasheetError, match="low_range_pre_q is missing at ss_hot"):
        datasheet.model_section(tmp_path)


# photodiode capacitance sweep

def make_sweep(folder, skip=()):
    for line in (CASES / "cdiode_sweep.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        bench, corner, low_range, cdiode, figure, value = line.split()
        name = f"{corner}_cdiode_{cdiode}_low_range_{low_range}"
        if (bench, name) in skip:
            continue
        (folder / bench / name).mkdir(parents=True)
        (folder / bench / name / "post.log").write_text(f"{figure} = {value}\n")
    return folder


@pytest.mark.parametrize("passing, expected", [
    ({1: False, 2: True, 3: True, 4: True}, (2, 4)),
    ({4: True, 3: True, 2: True, 1: False}, (2, 4)),
    ({1: True, 2: True, 3: True, 4: False}, (1, 3)),
    ({4: False, 3: True, 2: True, 1: True}, (1, 3)),
    ({1: True, 2: False, 3: True, 4: True}, (3, 4)),
    ({4: True, 3: True, 2: False, 1: True}, (3, 4)),
    ({1: False, 2: False}, None),
])
def test_span_in_both_orders(passing, expected):
    assert datasheet.span(passing) == expected


def test_sweep_span_of_each_range(tmp_path):
    rows = datasheet.read_rows()["specification"]
    tables, spans, limits = datasheet.sweep_section(make_sweep(tmp_path), rows, [3, 1, 2])
    spans = {low_range: " ".join(text.split()) for low_range, text in spans.items()}
    assert spans[0].startswith("Both limits hold at both corners from 2 to 3 pF.")
    assert "At 1 pF the phase margin at ff_cold misses its limit." in spans[0]
    assert spans[1].startswith("Both limits hold at both corners from 1 to 2 pF.")
    assert "At 3 pF the bandwidth at ss_hot misses its limit." in spans[1]
    assert limits[1] == "at least 50 MHz and at least 55 deg"
    assert cells(tables[0])["1"]["phase margin (deg), ff_cold"] == "37.6"
    assert list(cells(tables[1])) == ["1", "2", "3"]


def test_sweep_point_missing_fails(tmp_path):
    rows = datasheet.read_rows()["specification"]
    sweep = make_sweep(tmp_path, skip={("loop", "ff_cold_cdiode_2p_low_range_1.0")})
    with pytest.raises(DatasheetError, match="ff_cold, cdiode 2 pF, low_range 1"):
        datasheet.sweep_section(sweep, rows, [1, 2, 3])


def test_sweep_capacitances_from_the_makefile():
    assert datasheet.capacitance_list("1p,1.5p,4p") == [1, 1.5, 4]


# document

def test_missing_image_fails(tmp_path):
    (tmp_path / "plots").mkdir()
    (tmp_path / "plots" / "zt.png").write_bytes(b"")
    datasheet.images_exist(".. image:: plots/zt.png\n", tmp_path)
    with pytest.raises(DatasheetError, match="zt_low.png"):
        datasheet.images_exist(".. image:: plots/zt.png\n.. |a| image:: plots/zt_low.png\n", tmp_path)


# supply ripple

RISING_MV = [20, 6.6667, 2, 0.66667, 0.2]


def supply_run(folder, curves, zt_kohm=None):
    """A run folder with a psr.dat of the cases and an ac log at every corner."""
    for corner in CORNERS:
        one_run(folder, "psr", curves.get(corner, "datasheet_psr_rising.dat"), corner, "psr.dat")
        one_run(folder, "ac", "datasheet_ac.log", corner, "post.log")
    for corner, value in (zt_kohm or {}).items():
        log = folder / "ac" / corner / "post.log"
        log.write_text(log.read_text().replace("zt_kohm = 100", f"zt_kohm = {value}"))
    return folder


# |gain| = f / 10 MHz at 60 degrees, so only the magnitude in linear units gives these
@pytest.mark.parametrize("zt_kohm, scale", [(100, 1), (50, 0.5)])
def test_ripple_of_a_known_curve(zt_kohm, scale):
    frequency, gain = datasheet.supply_curve(CASES / "datasheet_psr_rising.dat")
    points, (least, mhz) = datasheet.allowed_ripple(frequency, gain, zt_kohm)
    assert points == pytest.approx([scale * value for value in RISING_MV], rel=1e-4)
    assert least == pytest.approx(0.2 * scale, rel=1e-4)
    assert mhz == pytest.approx(100)


def test_ripple_at_a_peak_inside_the_band():
    frequency, gain = datasheet.supply_curve(CASES / "datasheet_psr_peak.dat")
    points, (least, mhz) = datasheet.allowed_ripple(frequency, gain, 100)
    assert points[2] == pytest.approx(0.25, rel=1e-4)
    assert least == pytest.approx(0.125, rel=1e-4)
    assert mhz == pytest.approx(19.95, rel=1e-3)


@pytest.mark.parametrize("found", [{"tt": (0.2, 100), "ff_hot": (0.125, 19.95), "ss_hot": (0.31, 100)},
                                   {"ss_hot": (0.31, 100), "ff_hot": (0.125, 19.95), "tt": (0.2, 100)}])
def test_least_ripple_in_both_orders(found):
    assert datasheet.least_ripple(found) == ("ff_hot", 0.125, 19.95)


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_ripple_table_names_the_least(tmp_path, corner):
    text, least = datasheet.ripple_section(supply_run(tmp_path, {corner: "datasheet_psr_peak.dat"}))
    found = cells(text)
    assert list(found) == CORNERS
    assert least[0] == corner and least[1] == pytest.approx(0.125, rel=1e-4)
    assert found[corner]["10 MHz (mV)"] == "0.250"
    rising = [found["ss_cold"][f"{mhz} MHz (mV)"] for mhz in datasheet.RIPPLE_MHZ]
    assert rising == ["20.0", "6.67", "2.00", "0.667", "0.200"]


def test_ripple_follows_the_transimpedance(tmp_path):
    runs = supply_run(tmp_path, {"tt": "datasheet_psr_peak.dat"}, zt_kohm={"ss_hot": 50})
    text, least = datasheet.ripple_section(runs)
    assert cells(text)["ss_hot"]["Zt (kOhm)"] == "50.0"
    assert least == ("ss_hot", pytest.approx(0.1, rel=1e-4), pytest.approx(100))


def test_missing_supply_curve_fails(tmp_path):
    runs = supply_run(tmp_path, {})
    (runs / "psr" / "ss_hot" / "psr.dat").unlink()
    with pytest.raises(DatasheetError, match=r"ss_hot/psr.dat: no such file"):
        datasheet.ripple_section(runs)


def test_garbled_supply_curve_fails(tmp_path):
    runs = supply_run(tmp_path, {"ff_cold": "datasheet_psr_garbled.dat"})
    with pytest.raises(DatasheetError, match=r"ff_cold/psr.dat: .*line 27: '1.5811388e\+0O' is not a number"):
        datasheet.ripple_section(runs)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:31], "outside the data"),
    (lambda lines: [lines[0]] + [" ".join([line.split()[0], "0", "0"] + line.split()[3:]) for line in lines[1:]],
     "magnitude is zero"),
    (lambda lines: [line.replace("supply_gain    supply_gain", "supply_gain    cathode_gain") for line in lines],
     "header is"),
])
def test_supply_curve_that_gives_no_ripple_fails(tmp_path, edit, message):
    runs = supply_run(tmp_path, {})
    path = runs / "psr" / "tt" / "psr.dat"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(DatasheetError, match=f"tt/psr.dat: .*{message}"):
        datasheet.ripple_section(runs)


@pytest.mark.parametrize("text, message", [("bw_mhz = 121.4\n", "no zt_kohm"), ("zt_kohm = 0\n", "zt_kohm = 0"),
                                           ("zt_kohm = 1OO\n", "not a number")])
def test_transimpedance_missing_or_garbled_fails(tmp_path, text, message):
    runs = supply_run(tmp_path, {})
    (runs / "ac" / "ff_hot" / "post.log").write_text(text)
    with pytest.raises(DatasheetError, match=f"ff_hot/post.log.*{message}"):
        datasheet.ripple_section(runs)


# drawn blocks

BLOCK_REPORTS = {
    "pretia": {"pretia.area_um2": 5179.4, "pretia.wiring_fF": 269.9, "spec.pretia_phase_margin": 63.0},
    "postamp": {"postamp.area_um2": 38495.5, "postamp.wiring_fF": 589.9, "spec.postamp_phase_margin": 62.5},
    "bias": {"bias_ref.area_um2": 3130.9, "bias_ref.wiring_fF": 231.1, "bias_dist.area_um2": 1029.9,
             "bias_dist.wiring_fF": 51.3, "spec.bias_startup": 2.19},
}


def write_reports(folder, verdicts=None, figures=BLOCK_REPORTS):
    for config, found in figures.items():
        (folder / config).mkdir(parents=True, exist_ok=True)
        verdict = (verdicts or {}).get(config, "PASS")
        (folder / config / "report.json").write_text(json.dumps({"verdict": verdict, "figures": found}))


def test_blocks_areas_add_up(tmp_path):
    write_reports(tmp_path)
    found = cells(datasheet.blocks_section(tmp_path))
    assert found["postamp"]["area (um2)"] == "38496"
    assert found["bias_dist"]["extracted wiring (fF)"] == "51.3"
    assert found["bias_ref"]["own row, worst corner"] == "bias_startup 2.19 us"
    assert found["all four"]["area (um2)"] == "47836"


@pytest.mark.parametrize("config", ["pretia", "bias"])
def test_blocks_need_a_passing_report(tmp_path, config):
    write_reports(tmp_path, verdicts={config: "FAIL"})
    with pytest.raises(DatasheetError, match="not PASS"):
        datasheet.blocks_section(tmp_path)


def test_blocks_missing_or_garbled_report_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "postamp" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.blocks_section(tmp_path)
    (tmp_path / "postamp" / "report.json").write_text("{\"verdict\": \"PASS\", \"figures\": {")
    with pytest.raises(DatasheetError, match="not a report"):
        datasheet.blocks_section(tmp_path)


def test_blocks_missing_figure_fails(tmp_path):
    figures = {name: dict(found) for name, found in BLOCK_REPORTS.items()}
    del figures["bias"]["bias_dist.wiring_fF"]
    write_reports(tmp_path, figures=figures)
    with pytest.raises(DatasheetError, match="bias_dist.wiring_fF"):
        datasheet.blocks_section(tmp_path)


MARGIN_ROW = {"name": "acquisition_margin", "figure": "ambloop.pm_deg", "min": 45, "unit": "deg",
              "at": {"acq": 1, "low_range": [0, 1], "ambient_current": ["0.5u", "20u"]}}


def margin_points(values):
    """Points of MARGIN_ROW at tt and ff_hot; a value of None is a run without an operating point."""
    places = [(corner, light, low) for corner in ("tt", "ff_hot") for light in ("0.5u", "20u") for low in (0, 1)]
    return [datasheet.spec_rows.Point(corner, {"acq": 1, "ambient_current": light, "low_range": low}, value,
                                      datasheet.spec_rows.NO_OPERATING_POINT if value is None else None)
            for (corner, light, low), value in zip(places, values)]


@pytest.mark.parametrize("values, typical", [([90, 100, 80, 70, None, 106, -22.2, 77], "85.0"),
                                             ([-22.2, 77, None, 106, 90, 100, 80, 70], "77.0")])
def test_pending_row_with_points_is_missed_at_its_worst_in_both_orders(values, typical):
    points = margin_points(values)
    found = cells(datasheet.rows_section([MARGIN_ROW], {}, {"acquisition_margin"}, lambda row: points))
    line = found["acquisition_margin"]
    corner = points[values.index(-22.2)].corner
    assert line["worst (where)"] == f"-22.2 ({corner})"
    assert line["status"] == "missed, signoff/pending"
    assert line["typical"] == typical


def test_pending_row_whose_figures_all_meet_is_open():
    points = margin_points([90, 100, 80, 70, None, 106, 50, 77])
    line = cells(datasheet.rows_section([MARGIN_ROW], {}, {"acquisition_margin"}, lambda row: points))["acquisition_margin"]
    assert line["status"] == "open, signoff/pending" and line["worst (where)"] == "50.0 (ff_hot)"


def test_pending_row_without_run_folders_is_not_measured():
    line = cells(datasheet.rows_section([MARGIN_ROW], {}, {"acquisition_margin"}, lambda row: None))["acquisition_margin"]
    assert line["worst (where)"] == "not measured" and line["status"] == "open, signoff/pending"


def test_note_of_a_missed_row_names_its_worst_point_and_each_cause():
    points = margin_points([90, 100, 80, 70, None, None, -22.2, 77])
    points[4] = datasheet.spec_rows.Point("ff_hot", points[4].conditions, None, datasheet.spec_rows.NO_CROSSING)
    note = datasheet.open_note(MARGIN_ROW, points, "Q")
    words = " ".join(note.split("\n\n")[0].split())
    assert ("acquisition_margin is missed and stays in signoff/pending. Its worst figure is -22.2 deg at ff_hot, "
            "20 uA of steady light, high range, against at least 45 deg.") in words
    assert ("2 of its 8 points give no figure: loop gain never falls through 0 dB at ff_hot (1 of 4); "
            "no operating point at ff_hot (1 of 4).") in words
    assert "Each point of run Q, with ACQ high:" in words
    body = note.split("\n\n")[1].splitlines()
    assert len(body) == 3 + 8 + 1
    assert body[3].split() == ["tt", "0.5", "uA", "of", "steady", "light,", "high", "range", "90.0", "deg"]
    assert "no operating point" in body[3 + 5]


def test_point_error_becomes_a_datasheet_error():
    def garbled(row):
        raise datasheet.PointError("post.log: 'pm_deg = x' is not a number")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.rows_section([MARGIN_ROW], {}, {"acquisition_margin"}, garbled)


def test_a_row_under_one_light_names_it():
    rows = spec_rows("ambient_input_noise", "ambient_transimpedance")
    values = {"ambient_input_noise": {"tt ambient_current=5u": 2.09},
              "ambient_transimpedance": {"tt ambient_current=5u": 96.5, "tt ambient_current=20u": 96.7}}
    found = cells(datasheet.rows_section(rows, values))
    assert set(found) == {"ambient_input_noise (5 uA of steady light)", "ambient_transimpedance"}


def test_note_of_a_row_without_varied_conditions():
    row = {"name": "margin", "figure": "ambloop.pm_deg", "min": 45, "unit": "deg", "at": {"ACQ": 1}}
    points = [datasheet.spec_rows.Point(corner, {"acq": 1}, value, None if value is not None else "no operating point")
              for corner, value in (("tt", 70.0), ("ff_hot", 30.0), ("ss_cold", None))]
    words = " ".join(datasheet.open_note(row, points, "Q").split("\n\n")[0].split())
    assert "Its worst figure is 30.0 deg at ff_hot, against at least 45 deg." in words
    assert "Each point of run Q, with ACQ high:" in words


def test_grouped_rows_read_each_open_row_once():
    calls = []
    points = margin_points([90, 100, 80, 70, None, 106, -22.2, 77])

    def points_of(row):
        calls.append(row["name"])
        return points
    rows = {"specification": [MARGIN_ROW], "project": []}
    groups = datasheet.grouped_rows(rows, {}, {"acquisition_margin"}, points_of, "Q")
    assert calls == ["acquisition_margin"]
    assert "acquisition_margin is missed" in groups["high"] and "acquisition_margin" not in groups["low"]
