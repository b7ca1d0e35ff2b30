import math
from pathlib import Path

import numpy as np
import pytest
from icarus import compile_model, run_model

from measure import ifresponse, tones

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_top.txt"
THIRD, FIRST = 2 / (3 * math.pi), 2 / math.pi
SHAPE = {"if_zero_hz": 5000.0, "if_low_hz": 20000.0, "if_low_q": 0.9, "if_high_hz": 13e6, "if_high_q": 0.5}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"), "model_top")



def record(folder):
    rows = np.loadtxt(folder / "record.txt", skiprows=1)
    return rows[:, 0], rows[:, 1]


def test_known_case(model, tmp_path):
    code, printed, _ = run_model(model, CASE.read_text(), tmp_path)
    assert code == 0
    # path a 2% high: the third adds to 3.02 paths, the fundamental leaves 0.02 of one
    assert printed["cg_db"] == pytest.approx(20 * math.log10(3.02 * THIRD), abs=1e-5)
    assert printed["cg_emf_db"] == pytest.approx(20 * math.log10(0.6 * 3.02 * THIRD), abs=1e-5)
    assert printed["rejection_db"] == pytest.approx(20 * math.log10(0.6 * 3.02 * THIRD / (0.75 * 0.02 * FIRST)), abs=1e-5)
    # band 2 only through path a's duty error, band 5 cancels as the fundamental, band 9 adds as the third
    assert printed["band_2_db"] == pytest.approx(20 * math.log10(0.75 * 0.01 * 1.02 / (0.6 * 3.02 * THIRD)), abs=1e-5)
    assert printed["band_5_db"] == pytest.approx(20 * math.log10(0.75 * 0.02 / 5 / (0.6 * 3.02 / 3)), abs=1e-5)
    assert printed["band_9_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-5)
    assert printed["droop_db"] == pytest.approx(ifresponse.droop_db(SHAPE), abs=1e-5)
    density = 1e-14 + 1.6e-15 * (0.6 * 3.02 * THIRD) ** 2
    assert printed["out_noise_nv"] == pytest.approx(1e9 * math.sqrt(density), rel=1e-6)


def test_codes_move_their_path_and_the_others(model, tmp_path):
    # path a up one code: 2.5% on a, -0.5% on b and c; path c down two codes on top of it
    _, printed, _ = run_model(model, CASE.read_text(), tmp_path, "+codes=542")
    a, b, c = 1.02 * (1.025 + 0.01), 1 * (0.995 + 0.01), 1 * (0.995 - 0.05)
    assert printed["cg_db"] == pytest.approx(20 * math.log10((a + b + c) * THIRD), abs=1e-5)


def test_if_response_away_from_the_reference(model, tmp_path):
    _, reference, _ = run_model(model, CASE.read_text(), tmp_path)
    _, printed, _ = run_model(model, CASE.read_text(), tmp_path, "+if_hz=125e3")
    expected = abs(ifresponse.response(125e3, SHAPE) / ifresponse.response(2e6, SHAPE))
    assert printed["cg_db"] - reference["cg_db"] == pytest.approx(20 * math.log10(expected), abs=1e-5)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("gain_c3_b_im 0\n", ""), "parameter gain_c3_b_im is missing"),
    (lambda text: text + "settle_s 7e-6\n", "settle_s given twice"),
    (lambda text: text.replace("if_low_q 0.9", "if_low_q 0.9x"), "unreadable line"),
    (lambda text: text.replace("if_low_q 0.9", "if_low_q"), "unreadable line"),
    (lambda text: text + "gain_d3_a_re 1\n", "unknown parameter gain_d3_a_re"),
    # the mid-code gains are read once, as gain_mid
    (lambda text: text + "gain_a4_b_re 1\n", "unknown parameter gain_a4_b_re"),
    (lambda text: text.replace("settle_s 7e-6", "settle_s 0"), "not positive"),
])
def test_bad_parameters_stop_the_model(model, tmp_path, change, message):
    code, printed, output = run_model(model, change(CASE.read_text()), tmp_path)
    assert code != 0 and message in output
    assert "cg_db" not in printed


def test_bad_codes_stop_the_model(model, tmp_path):
    code, _, output = run_model(model, CASE.read_text(), tmp_path, "+codes=48")
    assert code != 0 and "three digits" in output


def test_noise_density_and_seed(model, tmp_path):
    arguments = ["+samples=40000", "+period_ns=5", "+band=2", f"+record={tmp_path / 'record.txt'}"]
    run_model(model, CASE.read_text(), tmp_path, *arguments, "+seed=3")
    _, first = record(tmp_path)
    run_model(model, CASE.read_text(), tmp_path, *arguments, "+seed=3")
    _, again = record(tmp_path)
    run_model(model, CASE.read_text(), tmp_path, *arguments, "+seed=4")
    _, other = record(tmp_path)
    assert np.array_equal(first, again)
    # the tone is the same in both records, so the difference holds twice the noise power
    density = 1e-14 + 1.6e-15 * (0.6 * 3.02 * THIRD) ** 2
    variance = np.var(first - other) / 2
    assert variance == pytest.approx(density / (2 * 5e-9), rel=0.03)


def test_reading_too_soon_after_a_code_change(model, tmp_path):
    quiet = CASE.read_text().replace("noise_device 1e-14", "noise_device 0").replace("noise_source 1.6e-15",
                                                                                      "noise_source 0")
    run_model(model, quiet, tmp_path, "+samples=8000", "+period_ns=10", "+band=3", "+codes=444", "+after=544",
        "+change_ns=10000", f"+record={tmp_path / 'record.txt'}")
    t, y = record(tmp_path)
    before, after = 3.02 * THIRD * 0.6, (1.02 * 1.025 + 2 * 0.995) * THIRD * 0.6

    def amplitude(start):
        return abs(tones.fit(t, y, [2e6], start, start + 0.5e-6)[2e6])

    assert amplitude(5e-6) == pytest.approx(before, rel=1e-6)
    # one time constant after the change the gain has gone 63% of the way, and 0.25% is left after six
    assert amplitude(10e-6 + 7e-6 - 0.25e-6) == pytest.approx(before + (after - before) * (1 - math.exp(-1)), rel=2e-3)
    assert amplitude(10e-6 + 42e-6 - 0.25e-6) == pytest.approx(after, rel=2e-3)
    soon = amplitude(10e-6)
    assert abs(soon - after) > 0.8 * abs(after - before)


def test_parameter_file_read_back_by_name(tmp_path):
    from measure import MeasureError, realmodel

    path = tmp_path / "params.txt"
    realmodel.write_parameters(path, {"if_low_hz": 2.2e4, "if_low_q": 0.9, "settle_s": 7e-6})
    assert realmodel.read_parameters(path, ("if_low_hz", "if_low_q")) == {"if_low_hz": 2.2e4, "if_low_q": 0.9}
    with pytest.raises(MeasureError, match="lacks if_high_hz"):
        realmodel.read_parameters(path, ("if_low_hz", "if_high_hz"))
    path.write_text("if_low_hz 2.2e4 extra\n")
    with pytest.raises(MeasureError, match="unreadable line"):
        realmodel.read_parameters(path, ("if_low_hz",))
    with pytest.raises(MeasureError, match="missing"):
        realmodel.read_parameters(tmp_path / "none.txt", ("if_low_hz",))
