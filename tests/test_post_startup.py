import numpy as np
import pytest
from spicefiles import spoil, write_wrdata

from measure import MeasureError
from measure.startup import BIAS_AT, DEVICES, LNA_AT, RAMP_END, measure

END = 301e-6
TIMES = [0.0, RAMP_END, BIAS_AT, LNA_AT, END]

# conducting operating point, the pmos currents negative as ngspice gives them
REFERENCE = {"vr": 0.35, "na": 40e-6, "pa": -40e-6, "nb": 38e-6, "pb": -39e-6, "nc": 41e-6, "pc": -42e-6}

# signed error (%) at the end of the ramp, at BIAS_AT, at LNA_AT and at the end of the record
BIAS = (-60.0, -1.2, 0.6, 0.3)
LNA = [
    (-90.0, -20.0, 0.4, 0.1),
    (-90.0, -30.0, -3.1, 0.3),
    (-90.0, -25.0, 0.9, -1.5),
    (-90.0, -20.0, -0.2, 0.2),
    (-90.0, -15.0, 1.7, 0.05),
    (-90.0, -35.0, -0.6, 0.4),
]


def write_startup(folder, bias=BIAS, lna=LNA, drop=None):
    # piecewise linear with corners on the time steps, so the errors read back exactly
    t = np.linspace(0, END, 3011)
    vectors = {}
    for name, errors in zip(["vr"] + DEVICES, [bias] + list(lna)):
        reference = REFERENCE[name]
        knots = [0.0] + [reference * (1 + error / 100) for error in errors]
        vectors[name] = np.interp(t, TIMES, knots)
        vectors[name + "_ref"] = np.full_like(t, reference)
    vectors.pop(drop, None)
    return write_wrdata(folder / "startup.dat", ("time", t), **vectors)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["forward", "reversed"])
def test_worst_device(tmp_path, printed, order):
    write_startup(tmp_path, lna=LNA[order])
    measure(tmp_path)
    assert printed() == pytest.approx(
        {"bias_error_pct": 1.2, "lna_error_pct": 3.1, "bias_end_error_pct": 0.3, "lna_end_error_pct": 1.5},
        rel=1e-5)


def test_slow_bias_still_reported(tmp_path, printed):
    write_startup(tmp_path, bias=(-90.0, -40.0, -0.8, 0.3))
    measure(tmp_path)
    figures = printed()
    assert figures["bias_error_pct"] == pytest.approx(40.0, rel=1e-5)
    assert figures["lna_error_pct"] == pytest.approx(3.1, rel=1e-5)


@pytest.mark.parametrize("end, fails", [(1.9, False), (-2.5, True), (2.5, True)])
def test_settled_at_the_end(tmp_path, printed, end, fails):
    lna = list(LNA)
    lna[4] = lna[4][:3] + (end,)
    write_startup(tmp_path, lna=lna)
    if fails:
        with pytest.raises(MeasureError, match="2.5%"):
            measure(tmp_path)
    else:
        measure(tmp_path)
    assert printed()["lna_end_error_pct"] == pytest.approx(abs(end), rel=1e-5)


def test_stuck_core(tmp_path, printed, run_main):
    # every lna at leakage
    stuck = [(-100.0, -100.0, -100.0, -99.99)] * len(DEVICES)
    write_startup(tmp_path, lna=stuck)
    with pytest.raises(MeasureError, match="conducting operating point"):
        measure(tmp_path)
    figures = printed()
    assert figures["lna_end_error_pct"] == pytest.approx(99.99, rel=1e-5)
    assert figures["bias_end_error_pct"] == pytest.approx(0.3, rel=1e-5)
    code, message = run_main(measure, tmp_path)
    assert code == 1 and "away from its conducting operating point" in message


def test_stuck_bias(tmp_path, printed):
    write_startup(tmp_path, bias=(-100.0, -100.0, -100.0, -100.0))
    with pytest.raises(MeasureError):
        measure(tmp_path)
    assert printed()["bias_end_error_pct"] == pytest.approx(100.0, rel=1e-5)


def test_record_ends_early(tmp_path):
    path = write_startup(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:501]) + "\n")
    with pytest.raises(MeasureError, match="outside the data"):
        measure(tmp_path)


def test_missing_reference(tmp_path):
    write_startup(tmp_path, drop="pc_ref")
    with pytest.raises(MeasureError, match="pc_ref"):
        measure(tmp_path)


def test_garbled_row(tmp_path):
    spoil(write_startup(tmp_path), 200, " 1.99e-05  0.35")
    with pytest.raises(MeasureError, match="line 200"):
        measure(tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="startup.dat"):
        measure(tmp_path)
