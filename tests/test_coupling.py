from pathlib import Path

import pytest

from measure import MeasureError
from measure.coupling import main, measure, path_of

CASES = Path(__file__).parent / "cases" / "coupling"


def rows(text):
    figures = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 4 and cells[1].replace(".", "").isdigit():
            figures[cells[0]] = (float(cells[1]), cells[2], float(cells[3]))
    return figures


def test_known_couplings():
    figures = rows(measure(CASES / "paths.spice"))
    # if_ap to if_bn is listed in both orders, 3 and 1 fF
    assert figures["a-b"] == pytest.approx((4.0, "if_ap to if_bn", 4.0))
    assert figures["b-c"][0] == pytest.approx(2.5)
    assert figures["c-a"][0] == pytest.approx(0.5)
    assert figures["a"][0] == pytest.approx(8.0)
    assert figures["b"][0] == pytest.approx(2.25)
    assert figures["c"][0] == pytest.approx(4.0)
    assert figures["a-common"][0] == pytest.approx(100.0)
    assert figures["b-common"][0] == pytest.approx(0.0)
    assert figures["c-common"][0] == pytest.approx(6.0)


def test_unassigned_net_reported():
    text = measure(CASES / "paths.spice")
    assert "net_5_1 (9.00 fF)" in text


def test_path_names():
    assert [path_of(net) for net in ("if_cn", "gp_bp", "trim_a2", "iref_c", "lon_b", "xlb_f4_n", "sum_n", "vss")] == \
        ["c", "b", "a", "c", "b", "b", "common", "common"]
    assert path_of("net_1") is None


@pytest.mark.parametrize("name, reason", [("missing.spice", "missing"), ("empty.spice", "no capacitor"),
                                          ("garbled.spice", "not a number"), ("short.spice", "short")])
def test_bad_input_fails(name, reason):
    with pytest.raises(MeasureError, match=reason):
        measure(CASES / name)


def test_command_exit(capsys):
    assert main([str(CASES / "paths.spice")]) == 0
    assert "| a-b | 4.00 |" in capsys.readouterr().out
    assert main([str(CASES / "garbled.spice")]) == 1
    assert main([]) == 2
