import numpy as np
import pytest

from measure import MeasureError
from measure.loop import middlebrook, phase_margin

# one inverting transconductor closed through an rc ladder
GM, R_OUT, C_OUT = 10e-3, 10e3, 1e-12
R_LADDER, C_LADDER = 1e3, 2e-12
R_RETURN = 500.0
R_IN, C_IN = 2e3, 0.5e-12
FREQ = np.logspace(4, 10, 241)


def solve(f, injection):
    """Nodal solution of the loop; nodes c (output), d (ladder), a (return), b (forward)."""
    s = 2j * np.pi * f
    y_out = 1 / R_OUT + s * C_OUT
    y_ladder = 1 / R_LADDER
    y_return = 1 / R_RETURN
    y_in = 1 / R_IN + s * C_IN
    if injection == "voltage":
        # unknowns v_c, v_d, v_a, v_b and the current from a to b through the series source
        m = np.array([
            [y_out + y_ladder, -y_ladder, 0, GM, 0],
            [-y_ladder, y_ladder + s * C_LADDER + y_return, -y_return, 0, 0],
            [0, -y_return, y_return, 0, 1],
            [0, 0, 0, y_in, -1],
            [0, 0, -1, 1, 0]], dtype=complex)
        v_c, v_d, v_a, v_b, _ = np.linalg.solve(m, [0, 0, 0, 0, 1])
        return -v_a / v_b
    # unknowns v_c, v_d and the joined node v_x
    control = 0 if injection == "exact" else GM
    m = np.array([
        [y_out + y_ladder, -y_ladder, control],
        [-y_ladder, y_ladder + s * C_LADDER + y_return, -y_return],
        [0, -y_return, y_return + y_in]], dtype=complex)
    if injection == "exact":
        # drive the transconductor from a unit test voltage instead of node b
        v_c, v_d, v_x = np.linalg.solve(m, [-GM, 0, 0])
        return -v_x
    v_c, v_d, v_x = np.linalg.solve(m, [0, 0, 1])
    return -((v_d - v_x) * y_return) / (v_x * y_in)


def sweep(injection):
    return np.array([solve(f, injection) for f in FREQ])


def test_middlebrook_matches_exact_loop():
    tv, ti, exact = sweep("voltage"), sweep("current"), sweep("exact")
    assert np.min(np.abs(tv / exact - 1)) > 0.1
    assert np.min(np.abs(ti / exact - 1)) > 0.1
    assert np.allclose(middlebrook(tv, ti), exact, rtol=1e-9, atol=0)
    assert exact[0].real > 1


def test_middlebrook_scalar():
    assert middlebrook(3.0, 5.0) == pytest.approx(14 / 10)
    with pytest.raises(MeasureError):
        middlebrook(-1.0, -1.0)
    with pytest.raises(MeasureError):
        middlebrook([1.0, np.nan], [1.0, 2.0])
    with pytest.raises(MeasureError):
        middlebrook([1.0, 2.0], [1.0])


def two_pole(gain, f1, f2, freq=FREQ):
    return gain / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def test_two_pole_margin():
    gain, f1, f2 = 1000.0, 1e5, 1e8
    # |T| = 1 solved as a quadratic in f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - np.degrees(np.arctan(unity / f1) + np.arctan(unity / f2))
    pm, f_unity = phase_margin(FREQ, two_pole(gain, f1, f2))
    assert pm == pytest.approx(expected, abs=0.05)
    assert 40 < expected < 60
    assert f_unity == pytest.approx(unity, rel=2e-3)


def test_exact_loop_margin():
    exact = sweep("exact")
    fine = np.logspace(4, 10, 6001)
    pm, f_unity = phase_margin(FREQ, exact)
    pm_fine, f_fine = phase_margin(fine, np.array([solve(f, "exact") for f in fine]))
    assert pm == pytest.approx(pm_fine, abs=0.1)
    assert f_unity == pytest.approx(f_fine, rel=1e-3)


def crossings(first_margin, last_margin):
    """|T| crosses 1 at 1, 10 and 100 MHz; the phase is linear in log f between them."""
    decades = np.log10(FREQ)
    level = np.interp(decades, [4, 6, 6.5, 7, 7.5, 8, 10], [2, 0, -0.5, 0, 0.5, 0, -2])
    phase = np.interp(decades, [4, 6, 7, 8, 10],
                      [0, first_margin - 180, -120, last_margin - 180, -200])
    return 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last", [(35.0, 70.0), (70.0, 35.0)])
def test_worst_of_several_crossings(first, last):
    pm, f_unity = phase_margin(FREQ, crossings(first, last))
    assert pm == pytest.approx(35.0, abs=1e-6)
    assert f_unity == pytest.approx(1e6 if first < last else 1e8, rel=1e-6)


def test_refuses_bad_loops():
    loop = two_pole(1000.0, 1e5, 3e7)
    with pytest.raises(MeasureError, match="lowest frequency"):
        phase_margin(FREQ, two_pole(0.5, 1e5, 3e7))
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(FREQ[:50], loop[:50])
    with pytest.raises(MeasureError, match="positive"):
        phase_margin(FREQ, -loop)
    with pytest.raises(MeasureError, match="coarse"):
        phase_margin(FREQ[::40], loop[::40] * np.exp(-1j * FREQ[::40] / 2e6))
    with pytest.raises(MeasureError, match="non-finite"):
        phase_margin(FREQ, np.where(FREQ > 1e8, np.nan, loop))
    with pytest.raises(MeasureError):
        phase_margin(FREQ[::-1], loop)
    with pytest.raises(MeasureError):
        phase_margin(FREQ, loop[:-1])
