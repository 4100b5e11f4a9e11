import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "merge_fingers.py"
CASES = Path(__file__).resolve().parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402


def device_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(tokens):
    return dict(token.split("=", 1) for token in tokens[6:])


def test_fingers_merge_with_sides_kept():
    text, counts = merge_fingers.merge((CASES / "merge_fingers.spice").read_text())
    devices = device_lines(text)
    assert counts == {"fingers": 6, "devices": 3, "dropped": 1}
    stage = devices["X0"]
    assert stage[1:6] == ["OUT", "IN", "VSS", "VSS", "sg13_lv_nmos"]
    values = params(stage)
    assert values["m"] == "3" and values["w"] == "5.5u"
    # X1 is turned round, so its drain area joins the source side
    assert float(values["as"]) == pytest.approx((1.87e-12 + 1.045e-12 + 1.045e-12) / 3)
    assert float(values["ps"]) == pytest.approx((11.68e-6 + 5.88e-6 + 5.88e-6) / 3)
    assert float(values["ad"]) == pytest.approx(1.045e-12)
    assert "X3" not in devices and "X1" not in devices and "X2" not in devices
    assert params(devices["X6"])["m"] == "1" and params(devices["X4"])["m"] == "1"
    assert "X5 VDD OUT VSS rppd l=26.75u w=4u b=0" in text and "Cw0 OUT IN 1.2e-15" in text


def test_kit_cells_and_schematic_devices_pass_unchanged():
    source = (".subckt buf X A VDD VSS\n"
              "XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1\n"
              "xm1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
              "xm2 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
              "X0 X net1 VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0\n.ends\n")
    text, counts = merge_fingers.merge(source)
    assert counts["devices"] == 1
    for line in source.splitlines()[1:4]:
        assert line in text


@pytest.mark.parametrize("body, message", [
    ("X0 D G S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=two l=0.13u\n", "not a number"),
    ("X0 D G S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u l=0.13u\n", "no w"),
    ("X0 D G S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u 0.13u\n", "not a parameter"),
    ("R0 A B 1k\n", "no MOS"),
])
def test_garbled_netlists_fail(body, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(".subckt cell D G S B\n" + body + ".ends\n")


def test_devices_after_the_last_ends_fail():
    with pytest.raises(merge_fingers.MergeError, match="after the last"):
        merge_fingers.merge("X0 D G S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0\n")


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1 and "no such file" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def stage_deck(netlist):
    return f"""finger merge check
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.lib {MODELS}/models/cornerRES.lib res_typ
.include {netlist}
vdd vdd 0 1.2
vb vb 0 0.7
vin in 0 dc 0.45 ac 1
x1 in out vb vdd 0 stage
cload out 0 50f
.control
set num_threads=1
op
print v(out)
ac lin 1 100meg 100meg
print vm(out) vp(out) i(vin)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None or not MODELS.is_dir(), reason="needs ngspice and the kit")
def test_merged_stage_simulates_as_its_fingers(tmp_path):
    merged = tmp_path / "merged.spice"
    subprocess.run([sys.executable, str(SCRIPT), str(CASES / "merge_fingers.spice"), str(merged)], check=True, timeout=30)
    (tmp_path / ".spiceinit").write_text("".join(
        f"osdi {MODELS}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc")))
    printed = []
    for name, netlist in (("fingers", CASES / "merge_fingers.spice"), ("merged", merged)):
        (tmp_path / f"{name}.sp").write_text(stage_deck(netlist))
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        values = [line.split("=")[1].strip() for line in result.stdout.splitlines()
                  if line.strip().startswith(("v(out)", "vm(out)", "vp(out)", "i(vin)"))]
        assert len(values) == 4, result.stdout
        printed.append(values)
    assert printed[0] == printed[1]
