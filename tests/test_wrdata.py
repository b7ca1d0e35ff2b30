from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, wrdata

CASES = Path(__file__).parent / "cases"
TRAN = CASES / "rc_tran.txt"
AC = CASES / "rc_ac.txt"
RESISTANCE = 1e3
CAPACITANCE = 100e-12


def garbled(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    return path


def test_transient_columns():
    data = wrdata.read(TRAN)
    assert list(data) == ["time", "v(in)", "v(out)"]
    time = data["time"]
    assert time.size == 59 and time[0] == 0 and np.all(np.diff(time) > 0)
    assert data["v(in)"].dtype == float
    assert np.allclose(data["v(in)"], np.sin(2 * np.pi * 1e6 * time), rtol=0, atol=1e-7)
    omega_tau = 2 * np.pi * 1e6 * RESISTANCE * CAPACITANCE
    phase = 2 * np.pi * 1e6 * time
    settling = np.exp(-time / (RESISTANCE * CAPACITANCE))
    expected = (np.sin(phase) - omega_tau * np.cos(phase) + omega_tau * settling) / (1 + omega_tau ** 2)
    assert np.allclose(data["v(out)"], expected, rtol=0, atol=5e-3)


def test_ac_vectors_are_complex():
    data = wrdata.read(AC)
    assert list(data) == ["frequency", "v(out)", "db(v(out))", "i(v1)"]
    frequency = data["frequency"]
    load = 1 + 2j * np.pi * frequency * RESISTANCE * CAPACITANCE
    assert np.allclose(data["v(out)"], 1 / load, rtol=1e-7, atol=0)
    assert data["db(v(out))"].dtype == float
    assert np.allclose(data["db(v(out))"], 20 * np.log10(np.abs(1 / load)), atol=1e-6)
    # the source's branch current flows out of the load
    current = 2j * np.pi * frequency * CAPACITANCE / load
    assert np.allclose(data["i(v1)"], -current, rtol=1e-7, atol=0)


def test_names_select_case_insensitively():
    data = wrdata.read(TRAN, names=["V(OUT)"])
    assert list(data) == ["time", "V(OUT)"]
    assert np.array_equal(data["V(OUT)"], wrdata.read(TRAN)["v(out)"])


def test_absent_name():
    with pytest.raises(MeasureError, match="no vector"):
        wrdata.read(TRAN, names=["v(if_p)"])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        wrdata.read(garbled(tmp_path, "\n\n"))


@pytest.mark.parametrize("rows", [0, 1])
def test_too_few_rows(tmp_path, rows):
    lines = TRAN.read_text().splitlines()[:1 + rows]
    with pytest.raises(MeasureError, match="data rows"):
        wrdata.read(garbled(tmp_path, "\n".join(lines)))


def test_header_short_of_columns(tmp_path):
    lines = TRAN.read_text().splitlines()
    lines[0] = " time v(in)"
    with pytest.raises(MeasureError, match="columns"):
        wrdata.read(garbled(tmp_path, "\n".join(lines)))


def test_header_missing(tmp_path):
    lines = TRAN.read_text().splitlines()[1:]
    with pytest.raises(MeasureError, match="header"):
        wrdata.read(garbled(tmp_path, "\n".join(lines)))


def test_scale_repeated(tmp_path):
    text = " time v(in) time v(out)\n 0 0 0 0\n 1e-9 0.1 1e-9 0.2\n"
    with pytest.raises(MeasureError, match="twice"):
        wrdata.read(garbled(tmp_path, text))


def test_ragged_row(tmp_path):
    lines = TRAN.read_text().splitlines()
    lines[5] = lines[5].rsplit(maxsplit=1)[0]
    with pytest.raises(MeasureError, match="line 6"):
        wrdata.read(garbled(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("value, message", [("abc", "not a number"), ("nan", "nan"), ("-inf", "inf")])
def test_bad_value(tmp_path, value, message):
    lines = TRAN.read_text().splitlines()
    tokens = lines[7].split()
    tokens[2] = value
    lines[7] = " ".join(tokens)
    with pytest.raises(MeasureError, match=message):
        wrdata.read(garbled(tmp_path, "\n".join(lines)))
