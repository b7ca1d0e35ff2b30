from pathlib import Path

import pytest

from measure import MeasureError, command, probes

CASES = Path(__file__).parent / "cases" / "noise_groups"


def devices(name):
    return probes.flatten((CASES / name).read_text())


def test_schematic_roles():
    found = devices("cells.spice")
    assert probes.find(found, "lna_p_a") == ["xla.xmp_p"]
    assert probes.find(found, "lna_n_a") == ["xla.xmn_p"]
    assert probes.find(found, "switch_a") == ["xqa.xm1"]
    assert probes.find(found, "switch_lop_a") == ["xqa.xm1"]


def test_flat_roles():
    # the extraction renumbers the devices, and its nets keep the schematic's names
    found = devices("cells_extracted.spice")
    assert probes.find(found, "lna_p_a") == ["x7"]
    assert probes.find(found, "lna_n_a") == ["x9"]
    assert probes.find(found, "switch_a") == ["x0"]


def test_inner_nets_named_as_extracted():
    found = {path: nets for path, _, nets, _ in devices("cells.spice")}
    # the triode device's drain is the lna's own mid node, its source the core's gn_ap
    assert found["xla.xmg_p"] == ["xla_mid", "vdd", "gn_ap", "vss"]


def test_fingers_in_order():
    text = (".subckt core gp_ap sum_p vdd\n" + "".join(
        f"X{n} sum_p gp_ap vdd vdd sg13_lv_pmos w=16u l=0.5u\n" for n in (12, 3, 101)) + ".ends core\n")
    assert probes.find(probes.flatten(text), "lna_p_a") == ["x3", "x12", "x101"]


def test_substitute():
    deck = "let i = @n.xdut.xcore.{core:lna_n_a}.nsg13_lv_nmos[ids]\n"
    assert probes.substitute(deck, devices("cells_extracted.spice")) == "let i = @n.xdut.xcore.x9.nsg13_lv_nmos[ids]\n"


@pytest.mark.parametrize("role, message", [("lna_p_b", "no device of role lna_p_b"), ("gain_a", "no role gain_a")])
def test_missing_role(role, message):
    with pytest.raises(MeasureError, match=message):
        probes.find(devices("cells.spice"), role)


def test_no_core():
    with pytest.raises(MeasureError, match="no subcircuit core"):
        probes.flatten(".subckt tia a b\n.ends tia\n")


def test_port_count():
    text = ".subckt leaf a b\nXM1 a b a a sg13_lv_nmos w=1u l=1u\n.ends leaf\n.subckt core x\nXL x leaf\n.ends core\n"
    with pytest.raises(MeasureError, match="xl has 1 nodes, leaf has 2 ports"):
        probes.flatten(text)


def test_render(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "cells_extracted.spice").read_text())
    deck = ("title\n.include ../circuit/polka_triplet.sp\n.param vdd=1.2\n"
            "let i = @n.xdut.xcore.{core:switch_a}.nsg13_lv_nmos[ids]\n.end\n")
    text = command.render(deck, "/run/header.spice", str(netlist))
    assert f'.include "/run/header.spice"\n.include "{netlist}"\n\n.subckt polka_triplet' in text
    assert ".param vdd" not in text and "xcore.x0.nsg13" in text
    assert "\n.include" not in text.split(".subckt polka_triplet", 1)[1]


def test_render_meters_block_supplies(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "cells_extracted.spice").read_text())
    deck = "title\n.include ../circuit/polka_triplet.sp\nlet i = i(v.xdut.vsupply_core) + i(v.xdut.vsupply_tia)\n.end\n"
    text = command.render(deck, "/run/header.spice", str(netlist))
    lines = text.splitlines()
    core = next(line for line in lines if line.startswith("XCORE"))
    assert core.split()[-3:] == ["vdd_core", "vss", "core"]
    assert next(line for line in lines if line.startswith("XTIA")).split()[-3] == "vdd_tia"
    assert next(line for line in lines if line.startswith("XBIAS")).split()[-3] == "vdd"
    assert "VSUPPLY_CORE vdd vdd_core 0" in lines and "VSUPPLY_TIA vdd vdd_tia 0" in lines
    assert lines.index("VSUPPLY_CORE vdd vdd_core 0") < lines.index(".ends polka_triplet")
    with pytest.raises(MeasureError, match="no single instance XLNA"):
        command.render(deck.replace("vsupply_tia", "vsupply_lna"), "h", str(netlist))


def test_render_needs_the_top_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "cells.spice").read_text())
    with pytest.raises(MeasureError, match="exactly once"):
        command.render("title\n.include ../circuit/core.sp\n.end\n", "h", str(netlist))


def test_bench_without_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nowhere.spice"))
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        command.bench("headroom", tmp_path)


def test_switch_by_its_drive():
    text = (".subckt core rf_p rf_n lop_a lon_a if_ap if_an vss\n"
            "X1 rf_p lop_a if_ap vss sg13_lv_nmos w=1u l=0.13u\n"
            "X2 rf_p lon_a if_an vss sg13_lv_nmos w=1u l=0.13u\n.ends core\n")
    found = probes.flatten(text)
    assert probes.find(found, "switch_lop_a") == ["x1"]
    assert probes.find(found, "switch_lon_a") == ["x2"]
    with pytest.raises(MeasureError):
        probes.find(found, "switch_lon_b")
