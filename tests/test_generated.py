import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def generate(source):
    return subprocess.run(["sh", str(ROOT / "tools" / "conventional.sh"), str(source)],
                          capture_output=True, text=True, timeout=30)


def test_conventional_variant_is_current():
    result = generate(ROOT / "circuits" / "pretia.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout == (ROOT / "benches" / "pretia_conventional.spice").read_text()


def test_conventional_variant_moves_only_cf1():
    generated = generate(ROOT / "circuits" / "pretia.spice").stdout.splitlines()[2:]
    source = (ROOT / "circuits" / "pretia.spice").read_text().splitlines()
    changed = [(old, new) for old, new in zip(source, generated) if old != new]
    assert len(generated) == len(source)
    assert [old.split()[0] for old, _ in changed] == [".subckt", "xcf1"]
    assert changed[1][1].startswith("xcf1 IN FB cap_cmim")


def test_generator_refuses_a_netlist_without_cf1(tmp_path):
    source = tmp_path / "pretia.spice"
    source.write_text(".subckt pretia IN TIAO FB GL AMB VB VDD VSS\nxrf2 IN mid VSS rppd w=1u l=10u b=0\n.ends\n")
    result = generate(source)
    assert result.returncode == 1
    assert "xcf1" in result.stderr
