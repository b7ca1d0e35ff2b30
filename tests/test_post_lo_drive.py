import numpy as np
import pytest
from spicefiles import spoil, time_axis, write_wrdata

from measure import MeasureError
from measure.lo_drive import PERIOD, STOP, measure

VDD = 1.2
END = STOP + 1.5 * PERIOD
STEP = 0.5e-12

# mid-swing time of the first rise (s), 10-90% rise and fall (s), high time over the period
TRUE = {"a": (100e-12, 22e-12, 26e-12, 0.505),
        "b": (100e-12 + PERIOD / 3 + 0.2e-12, 24e-12, 20e-12, 0.495),
        "c": (100e-12 + 2 * PERIOD / 3 - 0.1e-12, 21e-12, 25e-12, 0.5)}
# complement edges late by this much (s)
SKEW = {"a": 1.0e-12, "b": -1.5e-12, "c": 0.5e-12}
I_LO = 0.4e-3
INPUT_CHARGE = 40e-15


def ramp(t, at, span, rising):
    """A straight edge through mid-swing at time at, 10-90% in span."""
    full = span / 0.8
    x = np.clip((t - at) / full + 0.5, 0, 1)
    return x if rising else 1 - x


def square(t, first, rise, fall, high):
    y = np.zeros_like(t)
    for k in range(-1, int(END / PERIOD) + 2):
        up = first + k * PERIOD
        down = up + high * PERIOD
        inside = (t > up - PERIOD / 4) & (t < down + PERIOD / 4)
        y[inside] = np.minimum(ramp(t[inside], up, rise, True), ramp(t[inside], down, fall, False))
    return VDD * y


def input_current(t, delay):
    """A charging pulse and a discharging one each period, INPUT_CHARGE each."""
    width = 20e-12
    phase = (t - delay) % PERIOD
    pulse = lambda at: np.where((phase >= at) & (phase < at + width), INPUT_CHARGE / width, 0.0)
    return pulse(0.0) - pulse(PERIOD / 2)


def centre_error(true, skew):
    """Worst distance (deg) of the middles of the differential high halves from 0, 120 and 240 degrees."""
    # with straight edges the differential crossings sit where lop and lon meet, which puts the
    # middle of the high half at half the skew after the middle of lop's own high half
    places = [first + high * PERIOD / 2 + skew[phase] / 2 - k * PERIOD / 3
              for k, (phase, (first, _, _, high)) in enumerate(true.items())]
    return 360 / PERIOD * max(abs(np.array(places) - np.mean(places)))


def write_drive(folder, true=TRUE, skew=SKEW, complement=None, i_lo=I_LO, end=END):
    t = time_axis(end, STEP)
    vectors = {}
    for phase, (first, rise, fall, high) in true.items():
        vectors["lop_" + phase] = square(t, first, rise, fall, high)
        # lon mirrors lop, each of its edges as long as lop's edge in the same direction
        vectors["lon_" + phase] = VDD - square(t, first + skew[phase], fall, rise, high)
    if complement:
        vectors.update(complement(t))
    vectors["supply"] = np.full_like(t, VDD)
    vectors["i_lo"] = np.full_like(t, i_lo)
    for phase, delay in zip("abc", (0.0, PERIOD / 3, 2 * PERIOD / 3)):
        vectors["i_in_" + phase] = input_current(t, delay)
    return write_wrdata(folder / "lo_drive.dat", ("time", t), **vectors)


def test_known_drive(tmp_path, printed):
    measure(write_drive(tmp_path).parent)
    figures = printed()
    assert figures["edge_ps"] == pytest.approx(26.0, abs=0.05)
    assert figures["skew_ps"] == pytest.approx(1.5, abs=0.02)
    assert figures["duty_error_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(centre_error(TRUE, SKEW), rel=0.01)
    assert figures["lo_buffer_mw"] == pytest.approx(1e3 * VDD * I_LO, rel=1e-6)
    assert figures["lo_charge_fc"] == pytest.approx(3 * INPUT_CHARGE * 1e15, rel=0.02)
    input_mw = 1e3 * VDD * 3 * INPUT_CHARGE / PERIOD
    assert figures["lo_input_mw"] == pytest.approx(input_mw, rel=0.02)
    assert figures["lo_power_mw"] == pytest.approx(1e3 * VDD * I_LO + input_mw, rel=0.01)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["forward", "reversed"])
def test_worst_of_unequal_drives(tmp_path, printed, order):
    spans = [(30e-12, 21e-12), (22e-12, 33e-12), (25e-12, 24e-12)][order]
    highs = [0.51, 0.48, 0.5][order]
    skews = [2.5e-12, -0.5e-12, -1.0e-12][order]
    true = {phase: (TRUE[phase][0],) + spans[k] + (highs[k],) for k, phase in enumerate("abc")}
    skew = dict(zip("abc", skews))
    measure(write_drive(tmp_path, true=true, skew=skew).parent)
    figures = printed()
    assert figures["edge_ps"] == pytest.approx(33.0, abs=0.05)
    assert figures["skew_ps"] == pytest.approx(2.5, abs=0.02)
    assert figures["duty_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_rise_and_fall_not_swapped(tmp_path, printed):
    # only the complement of phase c falls slowly
    true = dict(TRUE, c=(TRUE["c"][0], 20e-12, 20e-12, 0.5))
    measure(write_drive(tmp_path, true=true, skew={"a": 0.0, "b": 0.0, "c": 0.0},
                        complement=lambda t: {"lon_c": VDD - square(t, TRUE["c"][0], 34e-12, 20e-12, 0.5)}).parent)
    figures = printed()
    assert figures["edge_ps"] == pytest.approx(34.0, abs=0.05)
    assert figures["duty_error_pct"] == pytest.approx(0.5, abs=0.01)


def test_phase_slip_and_double_power(tmp_path, printed):
    # 50% drives without skew, phase b 2 ps late and c 0.1 ps early
    true = {phase: (TRUE[phase][0] + (1.8e-12 if phase == "b" else 0.0), 22e-12, 22e-12, 0.5) for phase in "abc"}
    measure(write_drive(tmp_path, true=true, skew={"a": 0.0, "b": 0.0, "c": 0.0}, i_lo=2 * I_LO).parent)
    figures = printed()
    degrees = 360 / PERIOD * 1e-12
    # b sits 2 ps and c -0.1 ps from their places, so b is off by 2 - 1.9/3 ps from the common offset
    assert figures["phase_error_deg"] == pytest.approx((2.0 - 1.9 / 3) * degrees, rel=0.02)
    assert figures["lo_buffer_mw"] == pytest.approx(2e3 * VDD * I_LO, rel=1e-6)


def test_inverted_complement_fails(tmp_path):
    # lon in phase with lop has no opposite edge near each true edge
    same = lambda t: {"lon_b": square(t, TRUE["b"][0], 24e-12, 20e-12, 0.495)}
    write_drive(tmp_path, complement=same)
    with pytest.raises(MeasureError, match="lop_b"):
        measure(tmp_path)


def test_drive_short_of_the_rail_fails(tmp_path):
    write_drive(tmp_path, complement=lambda t: {"lon_a": 0.85 * (VDD - square(t, TRUE["a"][0], 26e-12, 22e-12, 0.505))})
    with pytest.raises(MeasureError, match="lon_a"):
        measure(tmp_path)


def test_supply_sign(tmp_path):
    write_drive(tmp_path, i_lo=-I_LO)
    with pytest.raises(MeasureError, match="supply current"):
        measure(tmp_path)


def test_short_record_fails(tmp_path):
    write_drive(tmp_path, end=STOP)
    with pytest.raises(MeasureError, match="data ends"):
        measure(tmp_path)


def test_missing_or_garbled_file(tmp_path, run_main):
    code, message = run_main(measure, tmp_path)
    assert code == 1 and "no such file" in message
    path = write_drive(tmp_path)
    spoil(path, 500, "1.0e-10 garbled")
    code, message = run_main(measure, tmp_path)
    assert code == 1 and "line 500" in message
    write_drive(tmp_path)
    text = path.read_text().replace(" i_lo ", " i_other ", 1)
    path.write_text(text)
    with pytest.raises(MeasureError, match="no vector i_lo"):
        measure(tmp_path)
