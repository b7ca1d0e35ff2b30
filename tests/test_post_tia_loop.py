import numpy as np
import pytest
from spicefiles import spoil, write_wrdata

from measure import MeasureError
from measure.loop import middlebrook
from measure.tia_loop import measure

# dc gain, two poles (Hz) and the first frequency of each loop break
LOOPS = {
    "d": (3000.0, 20e3, 120e6, 1e3),
    "c": (300.0, 300e3, 40e6, 1e3),
    "s": (150.0, 50.0, 20e3, 10.0),
}
INJECTED = {"d": 0.5, "c": 1.0, "s": 0.5}
LABELS = {"d": "", "c": "cm_", "s": "servo_"}


def sweep(first):
    return np.logspace(np.log10(first), 10, int(40 * (10 - np.log10(first))) + 1)


def two_pole(name, freq):
    gain, f1, f2, _ = LOOPS[name]
    return gain / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def expected(name):
    """Phase margin (deg), unity-gain frequency (Hz) and dc loop gain (dB) of a two-pole loop."""
    gain, f1, f2, first = LOOPS[name]
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / f1) + np.arctan(unity / f2))
    return margin, unity, 20 * np.log10(abs(two_pole(name, first)))


def injections(ratio, freq):
    """tv and ti of a loop that returns through an output impedance into a finite input impedance.

    With a = z_out / z_in and the forward gain A = T (1 + a), tv = A + a and ti = (1 + A) / a,
    which middlebrook turns back into T.
    """
    loading = 0.4 + 1j * freq / 300e6
    forward = ratio * (1 + loading)
    return forward + loading, (1 + forward) / loading


def write_loop(folder, name, sign=1.0):
    freq = sweep(LOOPS[name][3])
    tv, ti = injections(two_pole(name, freq), freq)
    vfwd = 0.5 / (1 + 1j * freq / 1e9)
    vret = -sign * tv * vfwd
    iret = INJECTED[name] * ti / (1 + ti)
    write_wrdata(folder / f"loop_{name}v.dat", ("frequency", freq), vfwd=vfwd, vret=vret)
    return write_wrdata(folder / f"loop_{name}i.dat", ("frequency", freq), iret=iret)


def write_all(folder):
    for name in LOOPS:
        write_loop(folder, name)


def test_injections_give_back_the_loop():
    freq = sweep(1e3)
    ratio = two_pole("d", freq)
    tv, ti = injections(ratio, freq)
    assert np.min(np.abs(tv / ratio - 1)) > 0.3
    assert np.allclose(middlebrook(tv, ti), ratio, rtol=1e-9, atol=0)


def test_known_margins(tmp_path, printed):
    write_all(tmp_path)
    measure(tmp_path)
    figures = printed()
    for name, label in LABELS.items():
        margin, unity, dc = expected(name)
        assert figures[f"{label}pm_deg"] == pytest.approx(margin, abs=0.1), name
        assert figures[f"{label}unity_mhz"] == pytest.approx(unity / 1e6, rel=2e-3), name
        assert figures[f"{label}dc_loop_db"] == pytest.approx(dc, abs=1e-3), name


def test_positive_feedback(tmp_path):
    write_all(tmp_path)
    write_loop(tmp_path, "c", sign=-1.0)
    with pytest.raises(MeasureError, match="positive feedback"):
        measure(tmp_path)


def test_sweeps_differ(tmp_path):
    write_all(tmp_path)
    freq = sweep(1e3)
    tv, ti = injections(two_pole("d", freq), freq)
    write_wrdata(tmp_path / "loop_di.dat", ("frequency", freq * 1.01), iret=INJECTED["d"] * ti / (1 + ti))
    with pytest.raises(MeasureError, match="swept alike"):
        measure(tmp_path)


def test_missing_run(tmp_path, run_main):
    write_all(tmp_path)
    (tmp_path / "loop_si.dat").unlink()
    with pytest.raises(MeasureError, match="loop_si.dat"):
        measure(tmp_path)
    code, message = run_main(measure, tmp_path)
    assert code == 1 and "loop_si.dat" in message


def test_garbled_row(tmp_path):
    write_all(tmp_path)
    spoil(tmp_path / "loop_cv.dat", 20, " 3.16227766e+03  1.0  0.0  -0.5")
    with pytest.raises(MeasureError, match="line 20"):
        measure(tmp_path)
