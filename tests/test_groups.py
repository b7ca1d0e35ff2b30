from pathlib import Path

import pytest

from measure import MeasureError, groups

CASES = Path(__file__).parent / "cases" / "noise_groups"


def netlist(cells="cells.spice"):
    return groups.parse((CASES / cells).read_text() + (CASES / "run.sp").read_text())


def shares(printed="noise_groups.txt", cells="cells.spice"):
    return groups.shares(groups.read_print((CASES / printed).read_text()), netlist(cells))


def test_schematic_groups():
    found = shares()
    expected = {"switch": 36, "lna_p_flicker": 9, "lna_n_flicker": 1, "lna_thermal": 10,
                "lna_bias": 10, "tia": 4, "other": 1}
    assert found == pytest.approx({name: 100 * value / 71 for name, value in expected.items()}, rel=1e-5)


def test_extracted_groups():
    # a flat core: the groups come from gate nets and lengths, not from instance names
    found = shares("noise_groups_extracted.txt", "cells_extracted.spice")
    expected = {"switch": 9, "lna_p_flicker": 4, "lna_n_flicker": 0, "lna_thermal": 6,
                "lna_bias": 1, "tia": 4, "other": 0}
    assert found == pytest.approx({name: 100 * value / 24 for name, value in expected.items()}, rel=1e-5)


def test_device_reads_gate_and_length():
    net = netlist()
    assert groups.device(net, ["xdut", "xcore", "xla", "xmp_p"]) == ("core", "p", "gp_p", pytest.approx(0.5))
    assert groups.device(net, ["xdut", "xcore", "xqa", "xm1"]) == ("core", "n", "lop", pytest.approx(0.13))
    assert groups.device(netlist("cells_extracted.spice"), ["xdut", "xcore", "x0"])[3] == pytest.approx(0.13)


def test_first_definition_wins():
    # ngspice keeps the first of two subcircuits of one name
    net = groups.parse((CASES / "cells_extracted.spice").read_text() + (CASES / "cells.spice").read_text()
                       + (CASES / "run.sp").read_text())
    assert groups.device(net, ["xdut", "xcore", "x7"])[2] == "gp_ap"


def test_missing_instance():
    with pytest.raises(MeasureError, match="xdut.xcore.xlb"):
        groups.device(netlist(), ["xdut", "xcore", "xlb", "xmp_p"])


def test_unbalanced_total():
    text = (CASES / "noise_groups.txt").read_text().replace("onoise_spectrum = 8.426150e-08", "onoise_spectrum = 1.6e-07")
    with pytest.raises(MeasureError, match="add up"):
        groups.shares(groups.read_print(text), netlist())


@pytest.mark.parametrize("text, message", [
    ("frequency = 2e6\n", "onoise_spectrum"),
    ("onoise_spectrum = 1e-8\nonoise_n.xdut.xtia.xm1.nsg13_lv_nmos = 1.0e-8.1\n", "reads"),
    ("onoise_spectrum = 0\n", "zero"),
])
def test_garbled_print(text, message):
    with pytest.raises(MeasureError, match=message):
        groups.shares(groups.read_print(text), netlist())


def test_bad_length():
    net = groups.parse(".subckt core a b\nXM1 a b a a sg13_lv_nmos w=1u l=wide\n.ends core\nXDUT a b core\n")
    with pytest.raises(MeasureError, match="length"):
        groups.device(net, ["xdut", "xm1"])
