import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from fingers import FingerError, merge  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fingers"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:6], values)
    return found


def test_parallel_fingers_merge_either_way_round():
    text, fingers, count = merge((CASES / "fingers.spice").read_text())
    assert (fingers, count) == (8, 5)
    merged = devices(text)
    nets, values = merged["X0"]
    assert nets == ["out", "in", "vdd", "vdd", "sg13_lv_pmos"]
    assert float(values["w"]) == pytest.approx(30e-6)
    assert values["ng"] == "3"
    # out collects X0's drain, X1's source and X2's drain; vdd the rest
    assert float(values["ad"]) == pytest.approx(6e-12)
    assert float(values["pd"]) == pytest.approx(33e-6)
    assert float(values["as"]) == pytest.approx(6.5e-12)
    assert float(values["ps"]) == pytest.approx(42e-6)
    assert values["l"] == "0.5u" and values["pre_layout"] == "0"


def test_other_length_or_gate_stays_apart():
    merged = devices(merge((CASES / "fingers.spice").read_text())[0])
    assert set(merged) == {"X0", "X3", "X4", "X5", "X6"}
    assert merged["X4"][1]["l"] == "1u" and merged["X4"][1]["ng"] == "1"
    assert merged["X5"][0][1] == "bias"
    assert float(merged["X3"][1]["w"]) == pytest.approx(4e-6)


def test_dummy_splits_its_net():
    merged = devices(merge((CASES / "fingers.spice").read_text())[0])
    values = merged["X6"][1]
    assert float(values["w"]) == pytest.approx(20e-6) and values["ng"] == "2"
    assert float(values["ad"]) == pytest.approx(4.5e-12) and float(values["as"]) == pytest.approx(4.5e-12)
    assert float(values["pd"]) == pytest.approx(22.5e-6) and float(values["ps"]) == pytest.approx(22.5e-6)


def test_wiring_copied_unchanged():
    source = (CASES / "fingers.spice").read_text()
    text = merge(source)[0]
    wiring = [line for line in source.splitlines() if re.match(r"(?i)^c|^\.", line)]
    assert [line for line in text.splitlines() if re.match(r"(?i)^c|^\.", line)] == wiring


@pytest.mark.parametrize("case, message", [("multiplied", "m=2"), ("garbled", "as=1q"), ("no_length", "no l")])
def test_unreadable_device_fails(case, message):
    with pytest.raises(FingerError, match=message):
        merge((CASES / f"{case}.spice").read_text())


def test_no_subcircuit_fails():
    with pytest.raises(FingerError, match="subckt"):
        merge("X0 a b c d sg13_lv_nmos w=1u l=1u ad=0 as=0 pd=0 ps=0\n")


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr
    assert not (tmp_path / "out.spice").exists()
