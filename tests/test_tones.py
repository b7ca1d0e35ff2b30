import numpy as np
import pytest

from measure import MeasureError
from measure.tones import fit, ratio_db
from measure.tones import fit_settling

TONES = {2.0e6: 0.3 * np.exp(0.7j), 3.0e6: 0.12 * np.exp(2.9j), 4.5e6: 0.05 * np.exp(-2.1j)}
OFFSET = 0.6
RIPPLE = 1932e6
START, STOP = 0.3e-6, 1.3e-6


def record(seed=7, end=1.4e-6, ripple=0.02):
    steps = np.random.default_rng(seed).uniform(2e-12, 50e-12, size=int(end / 26e-12) + 2000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= end]
    y = OFFSET + ripple * np.cos(2 * np.pi * RIPPLE * t + 0.4)
    for f, a in TONES.items():
        y = y + np.real(a * np.exp(2j * np.pi * f * t))
    return t, y


def test_unequal_tones_on_uneven_steps():
    t, y = record()
    assert np.std(np.diff(t)) > 0.3 * np.mean(np.diff(t))
    amplitudes = fit(t, y, list(TONES), START, STOP)
    assert list(amplitudes) == list(TONES)
    for f, a in TONES.items():
        assert abs(amplitudes[f] - a) < 1e-3 * abs(a), f


def test_explicit_step_without_ripple():
    t, y = record(ripple=0.0)
    amplitudes = fit(t, y, list(TONES), START, STOP, step=1 / (40 * 4.5e6))
    for f, a in TONES.items():
        assert abs(amplitudes[f] - a) < 1e-3 * abs(a), f


def test_ratio_db_order():
    assert ratio_db(TONES[2.0e6], TONES[4.5e6]) == pytest.approx(20 * np.log10(6), abs=1e-12)
    assert ratio_db(0.05j, -0.3) == pytest.approx(-20 * np.log10(6), abs=1e-12)


@pytest.mark.parametrize("a, b", [(0.0, 1.0), (1.0, 0.0), (np.nan, 1.0), ("x", 1.0)])
def test_ratio_db_refuses(a, b):
    with pytest.raises(MeasureError):
        ratio_db(a, b)


@pytest.mark.parametrize("start, stop", [(-0.1e-6, 1.0e-6), (0.3e-6, 1.5e-6), (1.0e-6, 0.5e-6)])
def test_window_outside_data(start, stop):
    t, y = record()
    with pytest.raises(MeasureError, match="window"):
        fit(t, y, list(TONES), start, stop)


@pytest.mark.parametrize("freqs", [[2.0e6, 2.5e6], [0.5e6, 3.0e6], [2.0e6, 2.0e6]])
def test_tones_too_close(freqs):
    t, y = record()
    with pytest.raises(MeasureError, match="apart"):
        fit(t, y, freqs, START, STOP)


def test_coarse_data():
    t = np.linspace(0, 1.4e-6, 200)
    y = np.cos(2 * np.pi * 4.5e6 * t)
    fit(t, y, [4.5e6], START, STOP)
    with pytest.raises(MeasureError, match="coarse"):
        fit(t, y, [45e6], START, STOP)


def test_step_too_coarse():
    t, y = record()
    with pytest.raises(MeasureError, match="step"):
        fit(t, y, list(TONES), START, STOP, step=1 / (10 * 4.5e6))


def test_too_few_points():
    t = np.array([0.0, 0.5e-6, 1.0e-6, 1.6e-6])
    with pytest.raises(MeasureError, match="too few"):
        fit(t, np.ones_like(t), [1.0e6], 0.1e-6, 1.5e-6)


def test_garbled_samples():
    t, y = record()
    with pytest.raises(MeasureError, match="non-finite"):
        fit(t, np.where(np.arange(y.size) == 5000, np.nan, y), list(TONES), START, STOP)
    with pytest.raises(MeasureError, match="differ"):
        fit(t[:-1], y[:-2], list(TONES), START, STOP)
    with pytest.raises(MeasureError, match="increasing"):
        fit(t[::-1], y, list(TONES), START, STOP)


def test_fast_tone_on_coarse_simulator_steps():
    # 20 ps points on a 5.8 ghz tone: exact samples, no interpolation loss
    t = np.arange(0, 0.3e-6, 20e-12)
    y = 0.3 * np.cos(2 * np.pi * 5.8e9 * t + 0.4) + 0.01 * np.cos(2 * np.pi * 5.794e9 * t)
    amplitudes = fit(t, y, [5.8e9, 5.794e9], 0.02e-6, 0.29e-6)
    assert abs(amplitudes[5.8e9]) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(amplitudes[5.8e9]) == pytest.approx(0.4, abs=1e-4)
    assert abs(amplitudes[5.794e9]) == pytest.approx(0.01, rel=1e-3)


def test_fewer_beats_when_asked():
    # tones 1 and 1.5 mhz from their neighbours in 0.5 us: half a beat, which the fit separates
    t, y = record(ripple=0.0)
    with pytest.raises(MeasureError, match="apart"):
        fit(t, y, list(TONES), START, START + 0.5e-6)
    amplitudes = fit(t, y, list(TONES), START, START + 0.5e-6, beats=0.4)
    for f, a in TONES.items():
        assert abs(amplitudes[f] - a) < 1e-3 * abs(a), f


@pytest.mark.parametrize("beats", [0.0, -0.5, 1.5, np.nan])
def test_beats_refused(beats):
    t, y = record()
    with pytest.raises(MeasureError):
        fit(t, y, list(TONES), START, STOP, beats=beats)


def settling(t, start, tau, size=0.2):
    return size * np.exp(-(t - start) / tau) * (t >= start)


def test_settling_term_found_and_removed():
    t, y = record(ripple=0.0)
    start, stop = 0.05e-6, 0.75e-6
    y = y + settling(t, 0.0, 20e-9) * np.exp(start / 20e-9)
    plain = fit(t, y, list(TONES), start, stop, beats=0.6)
    assert abs(plain[2.0e6] - TONES[2.0e6]) > 1e-2 * abs(TONES[2.0e6])
    amplitudes = fit(t, y, list(TONES), start, stop, beats=0.6, decay=True)
    for f, a in TONES.items():
        assert abs(amplitudes[f] - a) < 2e-3 * abs(a), f


def test_settling_term_harmless_without_settling():
    t, y = record(ripple=0.0)
    amplitudes = fit(t, y, list(TONES), 0.05e-6, 0.75e-6, beats=0.6, decay=True)
    for f, a in TONES.items():
        assert abs(amplitudes[f] - a) < 1e-3 * abs(a), f


def test_settling_slower_than_the_window():
    t, y = record(ripple=0.0)
    y = y + settling(t, 0.0, 2e-6, size=1.0)
    with pytest.raises(MeasureError, match="settling is slower"):
        fit(t, y, list(TONES), 0.05e-6, 0.75e-6, beats=0.6, decay=True)


def test_settling_time_found_and_reused():
    t, y = record(ripple=0.0)
    start, stop = 0.05e-6, 0.75e-6
    y = y + settling(t, start, 30e-9)
    amplitudes, tau = fit_settling(t, y, list(TONES), start, stop, beats=0.6)
    assert tau == pytest.approx(30e-9, rel=0.02)
    again = fit(t, y, list(TONES), start, stop, beats=0.6, decay=tau)
    for f, a in TONES.items():
        assert abs(amplitudes[f] - a) < 2e-3 * abs(a), f
        assert again[f] == amplitudes[f], f


@pytest.mark.parametrize("tau", [0.0, -20e-9, np.nan])
def test_settling_time_refused(tau):
    t, y = record(ripple=0.0)
    with pytest.raises(MeasureError):
        fit(t, y, list(TONES), 0.05e-6, 0.75e-6, beats=0.6, decay=tau)
