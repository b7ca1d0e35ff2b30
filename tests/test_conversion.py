import numpy as np
import pytest

from measure import MeasureError
from measure.conversion import HARMONICS, coefficients, conductance, pin_over_emf
from spicefiles import spoil, write_wrdata

PERIOD = 1 / 1932e6
VDD = 1.2
# an ideal switch: off below vdd/2, on above, within 1 mV
IDEAL = (np.array([-0.3, 0.5995, 0.6005, 1.6]), np.array([0.0, 0.0, 1.4e-3, 1.4e-3]))
# a conductance linear in the gate voltage, whose pair sums to a constant
LINEAR = (np.array([-0.3, 0.0, VDD, 1.6]), np.array([0.0, 0.0, 1e-3, 1e-3]))


def trapezoid(t, edge, delay=0.0, rise=None):
    """A rail-to-rail drive high from delay to delay + PERIOD/2, with linear edges centred there."""
    rise = edge if rise is None else rise
    phase = (t - delay) % PERIOD
    up = np.clip((phase + rise / 2) / rise, 0, 1)
    down = np.clip((PERIOD / 2 + edge / 2 - phase) / edge, 0, 1)
    wrapped = np.clip((phase - PERIOD + rise / 2) / rise, 0, 1)
    return VDD * np.maximum(np.minimum(up, down), wrapped)


def grid(periods=3, step=0.5e-12):
    return np.arange(0, periods * PERIOD + step / 2, step)


def square_coefficient(harmonic):
    """<s exp(-j n w t)> of a +-1 wave high over the first half of the period."""
    return 2 / (1j * harmonic * np.pi) if harmonic % 2 else 0.0


def test_ideal_square_wave():
    t = grid()
    true = trapezoid(t, 1e-15)
    found = coefficients(t, true, VDD - true, *IDEAL, PERIOD)
    for harmonic in HARMONICS:
        assert found[harmonic] == pytest.approx(square_coefficient(harmonic), abs=2e-3)
    assert abs(found[3]) == pytest.approx(2 / (3 * np.pi), rel=1e-2)
    assert abs(found[2]) < 1e-3


@pytest.mark.parametrize("edge_ps", [30.0, 60.0])
def test_trapezoid_of_known_edges(edge_ps):
    # a conductance linear in the gate voltage keeps the pair's sum constant, and the balance is the
    # trapezoid itself: the square wave's coefficients times sinc(n edge / period)
    t = grid()
    true = trapezoid(t, edge_ps * 1e-12)
    found = coefficients(t, true, VDD - true, *LINEAR, PERIOD)
    for harmonic in (1, 3, 5, 9):
        expected = square_coefficient(harmonic) * np.sinc(harmonic * edge_ps * 1e-12 / PERIOD)
        assert found[harmonic] == pytest.approx(expected, rel=2e-3)


def test_swapped_pair_turns_the_sign():
    t = grid()
    true = trapezoid(t, 30e-12)
    straight = coefficients(t, true, VDD - true, *IDEAL, PERIOD)
    swapped = coefficients(t, VDD - true, true, *IDEAL, PERIOD)
    for harmonic in (1, 3):
        assert swapped[harmonic] == pytest.approx(-straight[harmonic], abs=1e-9)
        assert abs(np.angle(swapped[harmonic] / straight[harmonic], deg=True)) == pytest.approx(180, abs=1e-6)


@pytest.mark.parametrize("harmonic", [1, 3])
def test_late_drive_turns_the_phase_by_its_harmonic(harmonic):
    t = grid()
    late = 10e-12
    true = trapezoid(t, 30e-12)
    early = coefficients(t, true, VDD - true, *LINEAR, PERIOD)[harmonic]
    delayed = trapezoid(t, 30e-12, delay=late)
    found = coefficients(t, delayed, VDD - delayed, *LINEAR, PERIOD)[harmonic]
    assert np.angle(found / early, deg=True) == pytest.approx(-360 * harmonic * late / PERIOD, abs=1e-3)
    assert abs(found) == pytest.approx(abs(early), rel=1e-6)


@pytest.mark.parametrize("harmonic", [1, 3])
def test_reversed_record_reads_a_lead(harmonic):
    # the same late drive read backwards in time comes out early by as much
    t = grid()
    late = 10e-12
    true = trapezoid(t, 30e-12)[::-1]
    delayed = trapezoid(t, 30e-12, delay=late)[::-1]
    plain = coefficients(t, true, VDD - true, *LINEAR, PERIOD)[harmonic]
    found = coefficients(t, delayed, VDD - delayed, *LINEAR, PERIOD)[harmonic]
    assert np.angle(found / plain, deg=True) == pytest.approx(360 * harmonic * late / PERIOD, abs=1e-3)


def test_drives_in_phase_do_not_switch():
    t = grid()
    true = trapezoid(t, 30e-12)
    with pytest.raises(MeasureError, match="do not switch the quad"):
        coefficients(t, true, true, *IDEAL, PERIOD)


@pytest.mark.parametrize("change, message", [
    (lambda t, true: (t[t < 0.5 * PERIOD], true[t < 0.5 * PERIOD]), "at least one"),
    (lambda t, true: (t, true + 0.5), "outside the sweep"),
    (lambda t, true: (t, np.where(t > PERIOD, np.nan, true)), "non-finite"),
    (lambda t, true: (t[::-1], true), "not increasing"),
])
def test_bad_drive(change, message):
    t = grid()
    t, true = change(t, trapezoid(t, 30e-12))
    with pytest.raises(MeasureError, match=message):
        coefficients(t, true, VDD - true, *IDEAL, PERIOD)


def write_sweep(path, volts, siemens):
    return write_wrdata(path, ("v-sweep", volts), g=siemens)


def test_conductance_read(tmp_path):
    volts = np.arange(-0.3, 1.6001, 0.005)
    siemens = 1e-3 * np.clip(volts - 0.45, 0, None) ** 1.3
    found = conductance(write_sweep(tmp_path / "switch_g.txt", volts, siemens))
    assert found[0] == pytest.approx(volts)
    assert found[1] == pytest.approx(siemens, rel=1e-7, abs=1e-15)


@pytest.mark.parametrize("change, message", [
    ("missing", "no such file"),
    ("falls", "falls as its gate rises"),
    ("negative", "negative or zero"),
    ("garbled", "not a number"),
    ("scale", "not a sweep"),
])
def test_conductance_garbled(tmp_path, change, message):
    volts = np.arange(-0.3, 1.6001, 0.005)
    siemens = 1e-3 * np.clip(volts - 0.45, 0, None)
    path = tmp_path / "switch_g.txt"
    if change == "falls":
        siemens[300] = 0.5 * siemens[299]
    if change == "negative":
        siemens = -siemens
    if change == "scale":
        write_wrdata(path, ("time", volts), g=siemens)
    elif change != "missing":
        write_sweep(path, volts, siemens)
    if change == "garbled":
        spoil(path, 30, "0.1 1e-4x")
    with pytest.raises(MeasureError, match=message):
        conductance(path)


def test_loading_of_each_band():
    # 8/3 for the in-phase modes (3 and 9), 5/3 for the others
    a = 450 / (2 * 700.0)
    for harmonic, constant in ((1, 5 / 3), (2, 5 / 3), (3, 8 / 3), (5, 5 / 3), (9, 8 / 3)):
        assert pin_over_emf(harmonic, 700.0) == pytest.approx(1 / (1 + constant * a), rel=1e-12)
    assert pin_over_emf(3, 1080.0) == pytest.approx(0.644, abs=0.002)
    with pytest.raises(MeasureError):
        pin_over_emf(4, 700.0)
    with pytest.raises(MeasureError):
        pin_over_emf(3, 0.0)
