from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.headroom import decks, measure

MARGINS = [
    ("sat_lna_p_mv", "142.5"),
    ("sat_lna_n_mv", "1.38512E+02"),
    ("sat_mirror_mv", "96.25"),
    ("sat_leg_mv", "61.0"),
    ("sat_tia_tail_mv", "-12.5"),
    ("sat_tia_load_mv", "205.75"),
    ("sat_tia_sink_mv", "88.0"),
    ("sat_cmfb_tail_mv", "-3.25"),
    ("sat_bias_out_mv", "301.0"),
]

# |gain| of paths a, b and c at each code of path a; b and c follow a by about a fifth
MAGNITUDES = {
    0: (8.6, 9.50, 10.20),
    1: (8.9, 9.56, 10.27),
    4: (10.0, 9.70, 10.40),
    5: (10.24, 9.75, 10.44),
    6: (10.5, 9.80, 10.50),
    7: (10.72, 9.845, 10.55),
}
PHASES = (0.2, -0.35, 0.6)
ROOT = Path(__file__).resolve().parents[1]


def gains(code, swap=False):
    magnitudes = np.array(MAGNITUDES[code])
    if swap:
        magnitudes = magnitudes[[0, 2, 1]]
    return magnitudes * np.exp(1j * (np.array(PHASES) + 0.01 * code))


LEVELS = "vx_mv 412.5\nron_ohm 699.4\n"
BLOCKS = {"supply_v": 1.2, "core_ua": 1574.06, "tia_ua": 508.309, "bias_ua": 63.106}


def write_supply(folder, total=2145.48, blocks=BLOCKS):
    (folder / "supply.txt").write_text(f"vdd_ua {total}\n")
    (folder / "blocks.txt").write_text("".join(f"{name} {value}\n" for name, value in blocks.items()))


def write_margins(folder, rows=MARGINS):
    (folder / "levels.txt").write_text(LEVELS)
    write_supply(folder)
    path = folder / "sat.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in rows))
    return path


def write_paths(folder, swap=False, skip=()):
    # the deck's foreach: held state outside, code inside
    lines = []
    for state in ("101", "110", "011"):
        # a quad whose lo is held high passes straight, one held low crosses
        signs = [1 if level == "1" else -1 for level in state]
        for code in MAGNITUDES:
            if (state, code) in skip or code in skip:
                continue
            output = np.dot(signs, gains(code, swap))
            lines.append(f"{state} {code} {output.real:.6G} {output.imag:.6G}\n")
    path = folder / "paths.txt"
    path.write_text("".join(lines))
    return path


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_margins_and_least(tmp_path, printed, order):
    write_margins(tmp_path, MARGINS[::order])
    write_paths(tmp_path)
    measure(tmp_path)
    figures = printed()
    for name, value in MARGINS:
        assert figures[name] == pytest.approx(float(value), rel=1e-6)
    assert figures["sat_min_mv"] == pytest.approx(-12.5, rel=1e-6)


@pytest.mark.parametrize("swap", [False, True], ids=["b_low", "c_low"])
def test_path_gains(tmp_path, printed, swap):
    write_margins(tmp_path)
    write_paths(tmp_path, swap=swap)
    measure(tmp_path)
    figures = printed()
    mid = MAGNITUDES[4]
    assert figures["path_spread_pct"] == pytest.approx(100 * (max(mid) - min(mid)) / np.mean(mid), rel=1e-5)
    for low, own, cross in ((0, 3.0, 0.65), (4, 2.4, 0.45), (6, 2.2, 0.475)):
        assert figures[f"trim_own_{low}_pct"] == pytest.approx(own, abs=2e-3)
        assert figures[f"trim_cross_{low}_pct"] == pytest.approx(cross, abs=2e-3)
        assert figures[f"trim_step_{low}_pct"] == pytest.approx(own - cross, abs=2e-3)


@pytest.mark.parametrize("skip, message", [
    ([("110", 5)], "code 5 lacks the held states 110"),
    ([("101", 0), ("011", 0)], "code 0 lacks the held states 101, 011"),
    ([7], "code 7 lacks"),
])
def test_missing_state_or_code(tmp_path, skip, message):
    write_margins(tmp_path)
    write_paths(tmp_path, skip=skip)
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


@pytest.mark.parametrize("row, message", [
    ("101 4 1.0e+00", "rows of 4 fields"),
    ("101 4 1.0e+00 nope", "unreadable row"),
    ("101 four 1.0e+00 0.0", "unreadable row"),
    ("1O1 4 1.0e+00 0.0", "unreadable row"),
    ("101 3 1.0e+00 0.0", "unreadable row"),
    ("101 4 1.0e+00 0.0", "twice"),
])
def test_garbled_path_row(tmp_path, row, message):
    write_margins(tmp_path)
    path = write_paths(tmp_path)
    path.write_text(path.read_text() + row + "\n")
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


@pytest.mark.parametrize("row, message", [
    ("sat_leg_mv", "rows of 2 fields"),
    ("sat_leg_mv 6l.0", "unreadable margin"),
    ("sat_leg_mv nan", "not finite"),
])
def test_garbled_margin(tmp_path, row, message):
    lines = [f"{name} {value}" for name, value in MARGINS]
    lines[3] = row
    (tmp_path / "levels.txt").write_text(LEVELS)
    (tmp_path / "sat.txt").write_text("\n".join(lines) + "\n")
    write_paths(tmp_path)
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


def test_second_run_appended(tmp_path):
    # the deck appends with >>, so a rerun into the same folder doubles every row
    write_margins(tmp_path)
    path = write_paths(tmp_path)
    path.write_text(2 * path.read_text())
    with pytest.raises(MeasureError, match="twice"):
        measure(tmp_path)
    write_paths(tmp_path)
    write_margins(tmp_path, 2 * MARGINS)
    with pytest.raises(MeasureError, match="twice"):
        measure(tmp_path)


def test_binary_garbage(tmp_path):
    write_margins(tmp_path)
    write_paths(tmp_path)
    with open(tmp_path / "paths.txt", "ab") as handle:
        handle.write(b"011 7 \xff\xfe 0.0\n")
    with pytest.raises(MeasureError, match="unreadable row"):
        measure(tmp_path)


def test_levels(tmp_path, printed):
    write_margins(tmp_path)
    write_paths(tmp_path)
    measure(tmp_path)
    figures = printed()
    assert figures["vx_mv"] == pytest.approx(412.5)
    assert figures["ron_ohm"] == pytest.approx(699.4)


@pytest.mark.parametrize("levels, message", [
    ("vx_mv 412.5\n", "lacks ron_ohm"),
    ("vx_mv 4l2.5\nron_ohm 699.4\n", "unreadable level"),
    ("vx_mv\nron_ohm 699.4\n", "rows of 2 fields"),
])
def test_garbled_levels(tmp_path, levels, message):
    write_margins(tmp_path)
    write_paths(tmp_path)
    (tmp_path / "levels.txt").write_text(levels)
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


@pytest.mark.parametrize("missing", ["levels.txt", "sat.txt", "paths.txt", "supply.txt", "blocks.txt"])
def test_missing_file(tmp_path, run_main, missing):
    write_margins(tmp_path)
    write_paths(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match=f"{missing} is missing"):
        measure(tmp_path)
    code, message = run_main(measure, tmp_path)
    assert code == 1 and missing in message


def test_supply_split(tmp_path, printed):
    write_margins(tmp_path)
    write_paths(tmp_path)
    measure(tmp_path)
    figures = printed()
    assert figures["lna_mw"] == pytest.approx(1.2 * 1.57406, rel=1e-5)
    assert figures["tia_mw"] == pytest.approx(1.2 * 0.508309, rel=1e-5)
    assert figures["bias_mw"] == pytest.approx(1.2 * 0.063106, rel=1e-5)
    assert figures["vdd_mw"] == pytest.approx(1.2 * 2.14548, rel=1e-5)


@pytest.mark.parametrize("total, blocks, message", [
    (2200.0, BLOCKS, "the blocks draw 2145.48 uA, the vdd supply of the bench 2200 uA"),
    (2145.48, {**BLOCKS, "tia_ua": "5o8.3"}, "unreadable figure tia_ua"),
    (2145.48, {name: value for name, value in BLOCKS.items() if name != "bias_ua"}, "blocks.txt lacks bias_ua"),
    (2145.48, {**BLOCKS, "lo_ua": 1.0}, "unknown figure lo_ua"),
])
def test_supply_does_not_add_up(tmp_path, total, blocks, message):
    write_margins(tmp_path)
    write_paths(tmp_path)
    write_supply(tmp_path, total, blocks)
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


def test_supply_twice(tmp_path):
    write_margins(tmp_path)
    write_paths(tmp_path)
    (tmp_path / "supply.txt").write_text("vdd_ua 2145.48\nvdd_ua 2145.48\n")
    with pytest.raises(MeasureError, match="supply.txt holds vdd_ua twice"):
        measure(tmp_path)


def test_decks():
    deck = (ROOT / "benches" / "headroom.sp").read_text()
    found = decks(deck)
    assert list(found) == ["headroom.sp", "blocks.sp"]
    assert found["headroom.sp"] == deck
    stimulus = deck.split(".control", 1)[0]
    assert found["blocks.sp"].startswith(stimulus)
    assert "alterparam" not in found["blocks.sp"]
    for block in ("core", "tia", "bias"):
        assert f"i(v.xdut.vsupply_{block})" in found["blocks.sp"]
    with pytest.raises(MeasureError, match="one control section"):
        decks(stimulus)
