import numpy as np
import pytest

from measure import MeasureError
from measure.settle import error_pct, worst

TAU = 1e-6


def ramp():
    t = np.cumsum(np.random.default_rng(3).uniform(1e-9, 20e-9, size=1200))
    t = np.concatenate(([0.0], t))
    return t, -2.0 * (1 - np.exp(-t / TAU))


def test_error_at_known_times():
    t, y = ramp()
    assert error_pct(t, y, 5 * TAU, -2.0) == pytest.approx(100 * np.exp(-5), abs=2e-3)
    assert error_pct(t, y, 1 * TAU, -2.0) == pytest.approx(100 * np.exp(-1), abs=2e-3)
    assert error_pct(t, y, 0.0, 2.0) == pytest.approx(100.0, abs=1e-9)
    assert error_pct(t, y, 5 * TAU, 2.0) == pytest.approx(100 * (2 - np.exp(-5)), abs=2e-3)


@pytest.mark.parametrize("at, reference", [(-1e-9, -2.0), (20 * TAU, -2.0), (TAU, 0.0),
                                           (TAU, np.nan), (np.nan, -2.0)])
def test_error_refuses(at, reference):
    t, y = ramp()
    with pytest.raises(MeasureError):
        error_pct(t, y, at, reference)


def test_error_refuses_garbled_record():
    t, y = ramp()
    with pytest.raises(MeasureError):
        error_pct(t, np.where(t > 2 * TAU, np.nan, y), TAU, -2.0)
    with pytest.raises(MeasureError):
        error_pct(t[::-1], y, TAU, -2.0)
    with pytest.raises(MeasureError):
        error_pct([], [], 0.0, 1.0)


@pytest.mark.parametrize("values", [[3.5, 0.2, 1.1], [0.2, 1.1, 3.5], [1.1, 3.5, 0.2]])
def test_worst_in_any_order(values):
    assert worst(values) == 3.5


def test_worst_of_negatives():
    assert worst([-4.0, -0.5]) == -0.5
    assert worst([-0.5, -4.0]) == -0.5


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf, 1.0], ["0.4", "x"], [[1.0, 2.0]]])
def test_worst_refuses(values):
    with pytest.raises(MeasureError):
        worst(values)
