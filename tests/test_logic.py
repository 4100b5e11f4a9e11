import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "window_gate_dropped.patch"
SOURCES = ["logic/bench.sh", "logic/gain_ctrl.sv", "logic/gain_ctrl_tb.sv",
           "logic/gain_ctrl_reset_tb.sv", "model/doctia_model.sv"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$", re.M)


def copy_project(destination):
    for name in SOURCES:
        (destination / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, destination / name)
    return destination


def bench(root, work, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    if path is not None:
        environment["PATH"] = str(path)
    result = subprocess.run(["/bin/sh", "logic/bench.sh"], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=120)
    return result, FIGURE.findall(result.stdout)


def test_clean_design_passes(tmp_path):
    result, figures = bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [("failures", "0"), ("reset_unknowns", "0")], result.stdout


def test_window_gate_fault_is_caught(tmp_path):
    project = copy_project(tmp_path / "project")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=project,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result, figures = bench(project, tmp_path / "work")
    assert result.returncode == 0, result.stderr
    values = dict(figures)
    assert int(values["failures"]) > 0, result.stdout
    assert "GL changed inside a window that kept the rule" in result.stdout


def test_bench_fails_when_the_design_does_not_compile(tmp_path):
    project = copy_project(tmp_path / "project")
    shutil.copy(CASES / "gain_ctrl_unterminated.sv", project / "logic" / "gain_ctrl.sv")
    result, figures = bench(project, tmp_path / "work")
    assert result.returncode != 0
    assert "does not compile" in result.stderr
    assert figures == []


def test_bench_fails_when_a_figure_line_is_missing(tmp_path):
    project = copy_project(tmp_path / "project")
    shutil.copy(CASES / "gain_ctrl_tb_silent.sv", project / "logic" / "gain_ctrl_tb.sv")
    result, figures = bench(project, tmp_path / "work")
    assert result.returncode != 0
    assert "failures = N" in result.stderr
    assert figures == []


def test_bench_fails_without_icarus(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ["dirname", "mkdir", "grep", "sed", "head", "tail", "cat"]:
        (tools / name).symlink_to(shutil.which(name))
    result, figures = bench(ROOT, tmp_path / "work", path=tools)
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
    assert figures == []
