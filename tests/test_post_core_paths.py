import numpy as np
import pytest

from measure import MeasureError
from measure.core_paths import measure

CODES = (0, 1, 4, 5, 6, 7)
PHASES = np.array([0.1, -0.25, 0.4])


def write_paths(folder, mid, skip=()):
    # path a moves with its code, b and c stay; the mid-code magnitudes are the ones judged
    lines = []
    for state in ("101", "110", "011"):
        signs = np.array([1 if level == "1" else -1 for level in state])
        for code in CODES:
            if (state, code) in skip:
                continue
            magnitudes = np.array(mid, dtype=float)
            magnitudes[0] *= 1 + 0.025 * (code - 4)
            output = np.dot(signs, magnitudes * np.exp(1j * PHASES))
            lines.append(f"{state} {code} {output.real:.9G} {output.imag:.9G}\n")
    path = folder / "paths.txt"
    path.write_text("".join(lines))
    return path


def test_known_spread(tmp_path, printed):
    write_paths(tmp_path, (20.0, 20.2, 19.8))
    measure(tmp_path)
    figures = printed()
    assert figures["gain_spread_pct"] == pytest.approx(2.0, rel=1e-5)
    assert figures["path_gain"] == pytest.approx(20.0, rel=1e-6)
    assert figures["path_gain_a"] == pytest.approx(20.0, rel=1e-6)
    assert figures["path_gain_b"] == pytest.approx(20.2, rel=1e-6)
    assert figures["path_gain_c"] == pytest.approx(19.8, rel=1e-6)


@pytest.mark.parametrize("mid", [(35.0, 35.1, 34.8), (34.8, 35.1, 35.0), (35.1, 34.8, 35.0)])
def test_spread_in_any_order(tmp_path, printed, mid):
    write_paths(tmp_path, mid)
    measure(tmp_path)
    assert printed()["gain_spread_pct"] == pytest.approx(100 * 0.3 / np.mean(mid), rel=1e-5)


def test_equal_paths(tmp_path, printed):
    write_paths(tmp_path, (30.0, 30.0, 30.0))
    measure(tmp_path)
    assert printed()["gain_spread_pct"] == pytest.approx(0.0, abs=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure(tmp_path)


def test_missing_state(tmp_path):
    write_paths(tmp_path, (20.0, 20.2, 19.8), skip=[("011", 4)])
    with pytest.raises(MeasureError, match="lacks"):
        measure(tmp_path)


@pytest.mark.parametrize("row", ["101 4 2.0e+01", "101 4 2.0e+01 x", "101 4 2.0e+01 0.0"])
def test_garbled_row(tmp_path, row):
    path = write_paths(tmp_path, (20.0, 20.2, 19.8))
    path.write_text(path.read_text() + row + "\n")
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_dead_path(tmp_path):
    write_paths(tmp_path, (20.0, 0.0, 19.8))
    with pytest.raises(MeasureError, match="no gain"):
        measure(tmp_path)


def test_exit_code(tmp_path, run_main):
    from measure import core_paths

    (tmp_path / "paths.txt").write_text("garbage\n")
    code, error = run_main(core_paths.measure, tmp_path)
    assert code == 1 and "error" in error
