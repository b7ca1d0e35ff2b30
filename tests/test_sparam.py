import numpy as np
import pytest

from measure import MeasureError
from measure.sparam import s11, s11_db


def port(load):
    v = np.full(np.shape(load), 0.4 * np.exp(0.3j))
    return v, v / load


def test_real_loads_differ_in_sign():
    assert s11(*port(100.0)) == pytest.approx(1 / 3, abs=1e-12)
    assert s11(*port(25.0)) == pytest.approx(-1 / 3, abs=1e-12)
    assert s11(*port(100.0), z0=200.0) == pytest.approx(-1 / 3, abs=1e-12)


def test_complex_load_and_arrays():
    loads = np.array([50 + 50j, 10.0, 450.0])
    gamma = s11(*port(loads))
    assert gamma.shape == (3,)
    assert np.allclose(gamma, (loads - 50) / (loads + 50), rtol=0, atol=1e-12)
    assert gamma[0] == pytest.approx(0.2 + 0.4j, abs=1e-12)


def test_db():
    assert s11_db(*port(100.0)) == pytest.approx(-9.5424, abs=1e-4)
    assert s11_db(*port(25.0)) == pytest.approx(-9.5424, abs=1e-4)
    levels = s11_db(*port(np.array([60.0, 500.0])))
    assert levels == pytest.approx([20 * np.log10(10 / 110), 20 * np.log10(450 / 550)], abs=1e-9)


def test_refuses():
    with pytest.raises(MeasureError):
        s11(1.0, np.nan)
    with pytest.raises(MeasureError):
        s11(np.ones(3), np.ones(2))
    with pytest.raises(MeasureError):
        s11(1.0, -0.02)
    with pytest.raises(MeasureError):
        s11(1.0, 0.01, z0=0.0)
    with pytest.raises(MeasureError):
        s11([], [])
    with pytest.raises(MeasureError):
        s11_db(1.0, 0.02)
