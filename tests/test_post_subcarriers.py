import numpy as np
import pytest
from spicefiles import spoil, write_wrdata

from measure import MeasureError
from measure.subcarriers import SUBCARRIERS, measure


def write_sweep(folder, gain_db, frequency=SUBCARRIERS):
    gain = 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.linspace(0, -1.2, len(frequency)))
    return write_wrdata(folder / "subcarriers.dat", ("frequency", frequency), gain=gain)


def test_known_spread(tmp_path, printed):
    gain_db = np.full(13, 20.0)
    gain_db[1], gain_db[12] = 22.5, 19.0
    write_sweep(tmp_path, gain_db)
    measure(tmp_path)
    figures = printed()
    assert figures["spread_db"] == pytest.approx(3.5, abs=1e-6)
    assert figures["highest_mhz"] == pytest.approx(0.4375)
    assert figures["lowest_mhz"] == pytest.approx(3.875)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_either_order(tmp_path, printed, order):
    write_sweep(tmp_path, np.linspace(18.0, 21.0, 13)[::order])
    measure(tmp_path)
    figures = printed()
    assert figures["spread_db"] == pytest.approx(3.0, abs=1e-6)
    assert figures["highest_mhz"] == pytest.approx(3.875 if order == 1 else 0.125)


def test_wrong_frequencies(tmp_path):
    write_sweep(tmp_path, np.zeros(13), frequency=np.linspace(0.1e6, 4e6, 13))
    with pytest.raises(MeasureError, match="13 subcarrier"):
        measure(tmp_path)


def test_missing_points(tmp_path):
    write_sweep(tmp_path, np.zeros(12), frequency=SUBCARRIERS[:12])
    with pytest.raises(MeasureError, match="13 subcarrier"):
        measure(tmp_path)


def test_garbled(tmp_path):
    spoil(write_sweep(tmp_path, np.zeros(13)), 4, " 1.0e6 nan 0")
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="subcarriers.dat"):
        measure(tmp_path)
