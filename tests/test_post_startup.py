import numpy as np
import pytest
from spicefiles import spoil, write_wrdata

from measure import MeasureError
from measure.startup import BIAS_AFTER, DEVICES, LNA_AFTER, RAMPS, measure

END = 301e-6

# conducting operating point, the pmos currents negative as ngspice gives them
REFERENCE = {"vr": 0.35, "na": 40e-6, "pa": -40e-6, "nb": 38e-6, "pb": -39e-6, "nc": 41e-6, "pc": -42e-6}

# signed error (%) at the end of the ramp, 5 us after it, 100 us after it and at the end of the record
BIAS = (-60.0, -1.2, 0.6, 0.3)
LNA = [
    (-90.0, -20.0, 0.4, 0.1),
    (-90.0, -30.0, -3.1, 0.3),
    (-90.0, -25.0, 0.9, -1.5),
    (-90.0, -20.0, -0.2, 0.2),
    (-90.0, -15.0, 1.7, 0.05),
    (-90.0, -35.0, -0.6, 0.4),
]
# the same with every lna within the 2% limit 100 us after the ramp
SETTLED_LNA = [errors[:2] + (max(-1.0, min(1.0, errors[2])),) + errors[3:] for errors in LNA]
LOG = "Circuit: start-up\nNote: Dynamic gmin stepping completed\niref_op_ua 10.07\n"


def write_ramp(folder, ramp, bias=BIAS, lna=LNA, drop=None):
    # piecewise linear with corners on the time steps, so the errors read back exactly
    end = RAMPS[ramp]
    times = [0.0, end, end + BIAS_AFTER, end + LNA_AFTER, END]
    t = np.union1d(np.linspace(0, END, 3011), times)
    vectors = {}
    for name, errors in zip(["vr"] + DEVICES, [bias] + list(lna)):
        reference = REFERENCE[name]
        knots = [0.0] + [reference * (1 + error / 100) for error in errors]
        vectors[name] = np.interp(t, times, knots)
        vectors[name + "_ref"] = np.full_like(t, reference)
    vectors.pop(drop, None)
    return write_wrdata(folder / f"startup_{ramp}.dat", ("time", t), **vectors)


def write_run(folder, log=LOG, slow=None, fast=None):
    write_ramp(folder, "1u", **(fast or {}))
    write_ramp(folder, "100u", **(slow or {}))
    (folder / "startup.log").write_text(log)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["forward", "reversed"])
def test_worst_device(tmp_path, printed, order):
    write_run(tmp_path, slow={"lna": LNA[order]})
    measure(tmp_path)
    figures = printed()
    assert figures["iref_ua"] == pytest.approx(10.07)
    assert figures["bias_error_pct"] == pytest.approx(1.2, rel=1e-5)
    assert figures["lna_error_pct"] == pytest.approx(3.1, rel=1e-5)
    assert figures["end_error_pct"] == pytest.approx(1.5, rel=1e-5)


@pytest.mark.parametrize("late", ["1u", "100u"])
def test_worst_ramp(tmp_path, printed, late):
    # a core that starts late after one ramp only, either one
    slow_bias = {"bias": (-100.0, -40.0, -0.8, 0.3)}
    write_run(tmp_path, slow=slow_bias if late == "100u" else None, fast=slow_bias if late == "1u" else None)
    measure(tmp_path)
    figures = printed()
    assert figures["bias_error_pct"] == pytest.approx(40.0, rel=1e-5)
    assert figures[f"bias_error_{late}_pct"] == pytest.approx(40.0, rel=1e-5)
    other = "1u" if late == "100u" else "100u"
    assert figures[f"bias_error_{other}_pct"] == pytest.approx(1.2, rel=1e-5)


@pytest.mark.parametrize("end, fails", [(1.9, False), (-2.5, True), (2.5, True)])
def test_settled_at_the_end(tmp_path, printed, end, fails):
    lna = list(SETTLED_LNA)
    lna[4] = lna[4][:3] + (end,)
    write_run(tmp_path, slow={"lna": lna}, fast={"lna": SETTLED_LNA})
    if fails:
        with pytest.raises(MeasureError, match="2.5%"):
            measure(tmp_path)
    else:
        measure(tmp_path)
    assert printed()["end_error_pct"] == pytest.approx(abs(end), rel=1e-5)


def test_stuck_core(tmp_path, printed, run_main):
    # the bias core never starts on the slow ramp: the rows fail on their own figures
    stuck = {"bias": (-100.0,) * 3 + (-99.99,), "lna": [(-100.0, -100.0, -100.0, -99.99)] * len(DEVICES)}
    write_run(tmp_path, slow=stuck)
    measure(tmp_path)
    figures = printed()
    assert figures["bias_error_pct"] == pytest.approx(100.0, rel=1e-5)
    assert figures["lna_error_pct"] == pytest.approx(100.0, rel=1e-5)
    assert figures["end_error_pct"] == pytest.approx(99.99, rel=1e-5)


def test_reference_never_reached(tmp_path, printed):
    # errors that read settled at their times, and a record that ends away from the reference
    bias = (-60.0, -1.2, 0.6, 30.0)
    write_run(tmp_path, slow={"bias": bias, "lna": SETTLED_LNA}, fast={"lna": SETTLED_LNA})
    with pytest.raises(MeasureError, match="30% away from its conducting operating point"):
        measure(tmp_path)


@pytest.mark.parametrize("marker", ["Note: Transient op started", "Warning: source stepping failed"])
def test_failed_operating_point(tmp_path, marker):
    write_run(tmp_path, log=LOG + marker + "\n")
    with pytest.raises(MeasureError, match="did not converge"):
        measure(tmp_path)


@pytest.mark.parametrize("log", ["Circuit: start-up\n", LOG + "iref_op_ua 10.1\n", "iref_op_ua ten\n"])
def test_reference_not_read(tmp_path, log):
    write_run(tmp_path, log=log)
    with pytest.raises(MeasureError, match="iref_op_ua"):
        measure(tmp_path)


def test_record_ends_early(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "startup_100u.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:501]) + "\n")
    with pytest.raises(MeasureError, match="outside the data"):
        measure(tmp_path)


def test_missing_reference(tmp_path):
    write_run(tmp_path, fast={"drop": "pc_ref"})
    with pytest.raises(MeasureError, match="pc_ref"):
        measure(tmp_path)


def test_garbled_row(tmp_path):
    write_run(tmp_path)
    spoil(tmp_path / "startup_1u.dat", 200, " 1.99e-05  0.35")
    with pytest.raises(MeasureError, match="line 200"):
        measure(tmp_path)


@pytest.mark.parametrize("name", ["startup_1u.dat", "startup_100u.dat", "startup.log"])
def test_missing_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=name.replace(".", r"\.")):
        measure(tmp_path)


def test_every_transient_of_the_deck_saves_the_lna_currents():
    from pathlib import Path

    lines = (Path(__file__).resolve().parents[1] / "benches" / "startup.sp").read_text().splitlines()
    resets = [index for index, line in enumerate(lines) if line.strip() == "reset"]
    assert resets
    for index in resets:
        following = lines[index + 1:]
        saved = next(at for at, line in enumerate(following) if line.strip().startswith("save "))
        ran = next(at for at, line in enumerate(following) if line.strip().startswith("tran "))
        assert saved < ran
        block = " ".join(following[saved:ran])
        assert all(f"{{core:lna_{kind}_{path}}}" in block for kind in "np" for path in "abc")
