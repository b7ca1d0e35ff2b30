import numpy as np
import pytest
from spicefiles import spoil, time_axis, write_wrdata

from measure import MeasureError
from measure.chain import FLAT, FUNDAMENTAL, LO, STOP, WANTED, measure

# the pins load the wanted tones more than the fundamental
EMF = {WANTED: 1e-3, FLAT: 0.8e-3, FUNDAMENTAL: 10e-3}
PIN_OVER_EMF = {WANTED: 0.6, FLAT: 0.55, FUNDAMENTAL: 0.85}
CG_DB, CG_FLAT_DB, REJECTION_DB = 24.0, 22.5, 31.0
NODE_OVER_PIN = 0.12
LO_LINES = {LO: 3e-3, 2 * LO: 1e-3, 3 * LO: 0.5e-3, 3 * LO - 2e6: 0.2e-3, 3 * LO - 4.5e6: 0.15e-3}

# 12 points in the shortest period, where the fit's interpolation reads 5.8 GHz 2.3% low
STEP = 1 / (12 * FLAT)
SLACK_DB = 0.25
# supply currents as ngspice gives them, negative for a source that delivers power
I_CORE, I_LO = -1.5e-3, -0.9e-3
# charge per lo phase source over the fit window, unequal so that a dropped phase shows
CHARGE = {"a": 30e-12, "b": 40e-12, "c": 50e-12}
LOG = f"i_core = {I_CORE:.6e}\ni_lo = {I_LO:.6e}\n" + "".join(
    f"q_lo_{phase}              =  {q:.5e} from=  1.00000e-07 to=  1.15000e-06\n" for phase, q in CHARGE.items())


def db(x):
    return 20 * np.log10(x)


def tone(t, amplitude, frequency, phase):
    return amplitude * np.cos(2 * np.pi * frequency * t + phase)


def if_amplitudes():
    cg_emf = {WANTED: CG_DB + db(PIN_OVER_EMF[WANTED]), FLAT: CG_FLAT_DB + db(PIN_OVER_EMF[FLAT])}
    cg_emf[FUNDAMENTAL] = cg_emf[WANTED] - REJECTION_DB
    return {f: EMF[f] * 10 ** (cg_emf[f] / 20) for f in EMF}


def write_chain(folder):
    t = time_axis(STOP, STEP)
    phases = iter(np.random.default_rng(5).uniform(-np.pi, np.pi, size=20))
    intermediate = {WANTED: 2e6, FLAT: 4.5e6, FUNDAMENTAL: 3.25e6}
    out = if_amplitudes()

    vemf = sum(tone(t, EMF[f], f, next(phases)) for f in EMF)
    vpin = sum(tone(t, EMF[f] * PIN_OVER_EMF[f], f, next(phases)) for f in EMF)
    vpin += sum(tone(t, a, f, next(phases)) for f, a in LO_LINES.items())
    vif = 0.6 + sum(tone(t, out[f], intermediate[f], next(phases)) for f in EMF)
    vif += tone(t, 2e-3, 3 * LO, next(phases))
    node_w = NODE_OVER_PIN * PIN_OVER_EMF[WANTED] * EMF[WANTED]
    vifnode = 0.45 + tone(t, node_w, 2e6, next(phases)) + tone(t, 0.3 * node_w, 3.25e6, next(phases))
    (folder / "run.log").write_text(LOG)
    return write_wrdata(folder / "chain.dat", ("time", t), vif=vif, vpin=vpin, vemf=vemf, vifnode=vifnode)


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def test_known_gains(tmp_path, printed):
    measure(write_chain(tmp_path).parent)
    figures = printed()
    assert figures["cg_db"] == pytest.approx(CG_DB, abs=SLACK_DB)
    assert figures["cg_flat_db"] == pytest.approx(CG_FLAT_DB, abs=SLACK_DB)
    assert figures["if_droop_db"] == pytest.approx(CG_DB - CG_FLAT_DB, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(REJECTION_DB, abs=SLACK_DB)
    assert figures["cg_emf_db"] == pytest.approx(CG_DB + db(PIN_OVER_EMF[WANTED]), abs=SLACK_DB)
    assert figures["pin_over_emf"] == pytest.approx(PIN_OVER_EMF[WANTED], rel=1e-4)
    assert figures["ifnode_over_emf"] == pytest.approx(
        NODE_OVER_PIN * PIN_OVER_EMF[WANTED], rel=0.03)
    assert figures["ifnode_over_pin"] == pytest.approx(NODE_OVER_PIN, rel=0.03)
    # 120 pc over 0.5 us at 1932 mhz is 966 periods; at 1.2 v that charge costs 0.288 mw
    assert figures["lo_charge_fc"] == pytest.approx(120e3 / 966, rel=1e-4)
    assert figures["lo_buffer_mw"] == pytest.approx(1.08, rel=1e-6)
    assert figures["lo_input_mw"] == pytest.approx(0.288, rel=1e-6)
    assert figures["lo_power_mw"] == pytest.approx(1.368, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(3.168, rel=1e-6)
    assert figures["lo_share_pct"] == pytest.approx(100 * 1.368 / 3.168, rel=1e-6)


def test_input_power_follows_the_supply(tmp_path, printed, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    measure(write_chain(tmp_path).parent)
    figures = printed()
    assert figures["lo_input_mw"] == pytest.approx(120e-12 * 1.08 / 0.5e-6 * 1e3, rel=1e-6)
    assert figures["lo_buffer_mw"] == pytest.approx(0.9e-3 * 1.08 * 1e3, rel=1e-6)


def test_power_needs_the_log_and_the_supply(tmp_path, monkeypatch):
    write_chain(tmp_path)
    (tmp_path / "run.log").write_text(LOG.replace("i_lo = -9.000000e-04", "i_lo = failed"))
    with pytest.raises(MeasureError, match="i_lo"):
        measure(tmp_path)
    (tmp_path / "run.log").write_text(LOG.replace("q_lo_b", "q_lo_x"))
    with pytest.raises(MeasureError, match="lacks the measures q_lo_b"):
        measure(tmp_path)
    (tmp_path / "run.log").write_text(LOG + "i_core = -1.6e-03\n")
    with pytest.raises(MeasureError, match="i_core twice"):
        measure(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="run.log"):
        measure(tmp_path)
    write_chain(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        measure(tmp_path)


def test_missing_file(tmp_path, run_main):
    with pytest.raises(MeasureError, match="no such file"):
        measure(tmp_path)
    code, message = run_main(measure, tmp_path)
    assert code == 1 and "chain.dat" in message


def small_file(folder, end=STOP, names=("vif", "vpin", "vemf", "vifnode")):
    t = np.linspace(0, end, 100)
    (folder / "run.log").write_text(LOG)
    return write_wrdata(folder / "chain.dat", ("time", t), **{name: np.sin(1e7 * t) for name in names})


def test_garbled_row(tmp_path):
    spoil(small_file(tmp_path), 50, " 5.0e-07  0.1  0.2  nan  0.3")
    with pytest.raises(MeasureError, match="line 50"):
        measure(tmp_path)


def test_missing_vector(tmp_path):
    small_file(tmp_path, names=("vif", "vpin", "vemf"))
    with pytest.raises(MeasureError, match="vifnode"):
        measure(tmp_path)


def test_record_too_short(tmp_path):
    small_file(tmp_path, STOP - 0.05e-6)
    with pytest.raises(MeasureError, match="window"):
        measure(tmp_path)
