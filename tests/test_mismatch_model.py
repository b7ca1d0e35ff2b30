import math
from pathlib import Path

import pytest
from icarus import compile_model, run_model

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mismatch_model.txt"


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"), "mismatch_top")



def test_known_case(model, tmp_path):
    code, printed, _ = run_model(model, CASE.read_text(), tmp_path)
    assert code == 0
    # fundamental (2/pi) 0.02, third (2/(3 pi)) 3.02
    assert float(printed["fundamental_out"]) == pytest.approx(2 / math.pi * 0.02, rel=1e-6)
    assert float(printed["third_out"]) == pytest.approx(2 / (3 * math.pi) * 3.02, rel=1e-6)
    assert float(printed["rejection_db"]) == pytest.approx(34.0371, abs=1e-3)


def test_loading_scales_each_band(model, tmp_path):
    text = CASE.read_text().replace("pin_over_emf_1 1", "pin_over_emf_1 0.75").replace("pin_over_emf_3 1", "pin_over_emf_3 0.6")
    code, printed, _ = run_model(model, text, tmp_path)
    assert code == 0
    assert float(printed["rejection_db"]) == pytest.approx(34.0371 + 20 * math.log10(0.6 / 0.75), abs=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("gain_b_im 0\n", ""), "parameter gain_b_im is missing"),
    (lambda text: text + "gain_b_im 0\n", "gain_b_im given twice"),
    (lambda text: text.replace("gain_c_re 1", "gain_c_re 1x"), "unreadable line"),
    (lambda text: text + "gain_d_re 1\n", "unknown parameter gain_d_re"),
])
def test_bad_parameters_stop_the_model(model, tmp_path, change, message):
    code, printed, output = run_model(model, change(CASE.read_text()), tmp_path)
    assert code != 0 and message in output
    assert "rejection_db" not in printed
