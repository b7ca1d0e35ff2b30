import math

import numpy as np
import pytest

from measure import MeasureError, trim
from measure.trim_bench import bench

LINE = ("case 0 pre_db 30.500 trimmed_db 41.250 best_db 43.000 codes 354 best_codes 765 allowed_db 42.000 "
        "allowed_codes 564 measurements 17 failed 0")
FIRST, THIRD = 2 / math.pi, 2 / (3 * math.pi)
STEP = 0.03


def known_case(high=1.02, noise=0.0):
    """Square-wave coefficients, equal loading, path a high by a factor, 3% steps on the stepped path alone."""
    values = {}
    for index, path in enumerate("abc"):
        turn = np.exp(-2j * np.pi * index / 3)
        for harmonic, coefficient in ((1, FIRST * turn), (3, THIRD * turn**3)):
            values[f"coefficient_{harmonic}_{path}_re"] = coefficient.real
            values[f"coefficient_{harmonic}_{path}_im"] = coefficient.imag
    values.update(pin_over_emf_1=0.65, pin_over_emf_3=0.54, noise_device=noise, noise_source=0.0)
    middle = np.array([30.0 * high, 30.0, 30.0])
    for index, path in enumerate("abc"):
        values[f"gain_mid_{path}_re"], values[f"gain_mid_{path}_im"] = middle[index], 0.0
    for stepped in range(3):
        for code in range(8):
            if code == 4:
                continue
            for index, path in enumerate("abc"):
                gain = middle[index] * (1 + STEP * (code - 4) * (index == stepped))
                values[f"gain_{'abc'[stepped]}{code}_{path}_re"] = gain
                values[f"gain_{'abc'[stepped]}{code}_{path}_im"] = 0.0
    return values


def rejection_db(gains):
    turns = np.exp(-2j * np.pi * np.arange(3) / 3)
    return 20 * np.log10(0.54 * THIRD * abs(np.sum(gains)) / (0.65 * FIRST * abs(np.dot(gains, turns))))


def gains_at(codes, middle):
    """Each path's gain at three codes, each code moving its own path's gain alone."""
    return np.array(middle) * (1 + STEP * (np.array([int(digit) for digit in codes]) - 4))


def lattice_best(middle):
    return max((rejection_db(gains_at(codes, middle)), codes) for codes in (format(n, "03o") for n in range(512)))


def test_case_line():
    [found] = trim.cases(LINE + "\nfailures = 0\n")
    assert found == {"case": 0, "pre_db": 30.5, "trimmed_db": 41.25, "best_db": 43.0, "codes": "354",
                     "best_codes": "765", "allowed_db": 42.0, "allowed_codes": "564", "measurements": 17, "failed": 0}


@pytest.mark.parametrize("line, message", [
    (LINE.replace("codes 354", "codes 384"), "unreadable search line"),
    (LINE.replace("41.250", "41.250 dB"), "unreadable search line"),
    (LINE.replace("42.000", "42.0x0"), "unreadable search line"),
    (LINE.replace("case 0", "case 1"), "cases 0, 1, 2"),
])
def test_garbled_case_lines(line, message):
    with pytest.raises(MeasureError, match=message):
        trim.cases(line)


def test_missing_parameter():
    values = known_case()
    del values["gain_c6_b_im"]
    with pytest.raises(MeasureError, match="gain_c6_b_im"):
        trim.parameters(values)


@pytest.mark.parametrize("middle", [(30.6, 30, 30), (30, 30, 29.4), (30, 30.9, 29.7)],
                         ids=["a_high", "c_low", "b_high_c_low"])
def test_search_ends_at_the_lattice_best(tmp_path, middle):
    # lone-path steps on equal paths: the best codes lie on a line of moves of all three codes, about
    # 0.8 dB apart, which the search climbs only while the codes' sum stays at 16 or under and
    # descends only for a fall of an eighth (434 against 101), so it ends within 2 dB of the best
    values = known_case()
    for stepped in range(3):
        for code in range(8):
            for index, path in enumerate("abc"):
                gain = middle[index] * (1 + STEP * (code - 4) * (index == stepped))
                key = f"gain_mid_{path}_re" if code == 4 else f"gain_{'abc'[stepped]}{code}_{path}_re"
                values[key] = gain
    printed, [found], misses = trim.search(tmp_path, values, ["+cases=0"])
    best, codes = lattice_best(middle)
    assert found["best_codes"] == codes
    allowed = max((rejection_db(gains_at(format(n, "03o"), middle)), format(n, "03o")) for n in range(512)
                  if sum(int(digit) for digit in format(n, "03o")) <= 16)
    assert found["allowed_codes"] == allowed[1] and found["allowed_db"] == pytest.approx(allowed[0], abs=1e-3)
    assert found["best_db"] == pytest.approx(best, abs=1e-3)
    assert found["trimmed_db"] == pytest.approx(rejection_db(gains_at(found["codes"], middle)), abs=1e-3)
    assert found["trimmed_db"] > best - 2
    assert sum(int(digit) for digit in found["codes"]) <= 16
    assert found["pre_db"] == pytest.approx(rejection_db(middle), abs=1e-3)
    assert found["trimmed_db"] > found["pre_db"] + 5
    assert printed["failures"] == 0 and not misses


def test_withheld_measurement_raises_error(tmp_path):
    printed, found, misses = trim.search(tmp_path, known_case(), ["+cases=0", "+withhold=2"])
    assert len(found) == 2 and printed["searches"] == 2
    # the second search stops after two readings with its error raised, which its checks expect
    assert found[1]["measurements"] == 2 and found[1]["failed"] == 0 and not misses


def test_short_wait_is_caught(tmp_path):
    source = (trim.ROOT / "rtl" / "trim_search.sv").read_text()
    short = tmp_path / "trim_search.sv"
    short.write_text(source.replace("WAIT_CYCLES      = 5000", "WAIT_CYCLES      = 4999"))
    printed, [found], misses = trim.search(tmp_path, known_case(), ["+cases=0"], [short, *trim.SEARCH[1:]])
    assert printed["failures"] == 1 and found["failed"] == 1
    assert any("sooner than 5000 clocks" in miss for miss in misses)


def test_reset_leaves_no_unknown(tmp_path):
    unknowns, clocks = trim.reset_test(tmp_path)
    assert unknowns == 0 and clocks > 5000


def test_reset_test_counts_an_unreset_register(tmp_path):
    source = (trim.ROOT / "rtl" / "trim_search.sv").read_text()
    line = "            done         <= 1'b0;\n            error        <= 1'b0;\n        end else begin"
    assert line in source
    copy = tmp_path / "trim_search.sv"
    copy.write_text(source.replace(line, line.replace("            done         <= 1'b0;\n", "")))
    unknowns, _ = trim.reset_test(tmp_path, [copy, trim.RESET[1]])
    assert unknowns == 1


def test_bad_parameter_file_stops_the_bench(tmp_path):
    values = known_case()
    values["pin_over_emf_3"] = -0.5
    with pytest.raises(MeasureError, match="loading factor"):
        trim.search(tmp_path, values, ["+cases=0"])


def test_bench_without_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        bench(tmp_path)


def test_power_at_codes(tmp_path):
    from measure.trim_bench import POWER_CODES, read_power

    rows = [f"{codes} {2.5 + 0.01 * index}\n" for index, codes in enumerate(POWER_CODES)]
    (tmp_path / "power.txt").write_text("".join(rows))
    found = read_power(tmp_path)
    assert found["444"] == 2.5 and found["772"] == pytest.approx(2.57)
    (tmp_path / "power.txt").write_text("".join(rows + rows[-1:]))
    with pytest.raises(MeasureError, match="772 twice"):
        read_power(tmp_path)
    (tmp_path / "power.txt").write_text("".join(rows[:-1]))
    with pytest.raises(MeasureError, match="each of the codes"):
        read_power(tmp_path)
    (tmp_path / "power.txt").write_text("".join(rows).replace("2.5 ", "2.5x ", 1).replace("444 2.5\n", "444 2.5x\n"))
    with pytest.raises(MeasureError, match="444"):
        read_power(tmp_path)


def test_code_lines():
    from measure.blocks import code_lines

    lines = code_lines("572").splitlines()
    assert lines == ["alter vta2 dc = $rail", "alter vta1 dc = 0", "alter vta0 dc = $rail",
                     "alter vtb2 dc = $rail", "alter vtb1 dc = $rail", "alter vtb0 dc = $rail",
                     "alter vtc2 dc = 0", "alter vtc1 dc = $rail", "alter vtc0 dc = 0"]
    with pytest.raises(ValueError):
        code_lines("57")
