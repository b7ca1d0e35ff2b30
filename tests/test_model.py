import numpy as np
import pytest

from measure import MeasureError, blocks, ifresponse
from measure.headroom import STATES
from measure.model import T0, WANTED, bench, chain_gain, noise_density, noise_figure_db, settling
from measure.noise import BOLTZMANN, FOLDED_LIMIT, nf_dsb_db
from spicefiles import write_wrdata

LO = blocks.LO
SHAPE = {"if_zero_hz": 5400.0, "if_low_hz": 23500.0, "if_low_q": 0.9, "if_high_hz": 13.3e6, "if_high_q": 0.48}


def write_step(folder, tau=6e-6, step=0.04, stop=blocks.STEP_STOP):
    t = np.arange(0, stop + 1e-12, 10e-9)
    gain = 30 * np.where(t < blocks.STEP_AT, 1, 1 + step * (1 - np.exp(-(t - blocks.STEP_AT) / tau)))
    pin = 1e-3 * np.cos(2 * np.pi * blocks.IF_HZ * t)
    write_wrdata(folder / "code_step.txt", ("time", t), vif=gain * np.cos(2 * np.pi * blocks.IF_HZ * t + 0.3) * 1e-3,
                 vpin=pin)


@pytest.mark.parametrize("tau", [3e-6, 7e-6])
def test_settling_of_a_known_step(tmp_path, tau):
    write_step(tmp_path, tau)
    found, step = settling(tmp_path)
    assert found == pytest.approx(tau, rel=0.02)
    assert step == pytest.approx(4.0, rel=0.01)


@pytest.mark.parametrize("change, message", [
    (dict(step=0.0), "too little to time"),
    (dict(tau=80e-6), "slower than the record|settles outside"),
    (dict(stop=10e-6), "ends at"),
])
def test_settling_refused(tmp_path, change, message):
    write_step(tmp_path, **change)
    with pytest.raises(MeasureError, match=message):
        settling(tmp_path)


def test_settling_file_missing(tmp_path):
    with pytest.raises(MeasureError, match="code_step.txt"):
        settling(tmp_path)


def test_if_response_fit_recovers_its_sections():
    f = np.logspace(np.log10(3e3), 7, 41)
    h = (30 - 17j) * ifresponse.response(f, SHAPE)
    found, error = ifresponse.fit(f, h)
    for name, value in SHAPE.items():
        assert found[name] == pytest.approx(value, rel=1e-3)
    assert error < 1e-3


@pytest.mark.parametrize("change, message", [
    (lambda f, h: (f[f > 2e5], h[f > 2e5]), "does not cover"),
    (lambda f, h: (f, h * (1 + 0.3 * np.exp(-((np.log(f) - np.log(1e6)) / 0.1) ** 2))), "from the .ac"),
    (lambda f, h: (f[::-1], h), "do not rise"),
    (lambda f, h: (f, np.where(f > 1e6, 0, h)), "zero"),
])
def test_if_response_fit_refused(change, message):
    f = np.logspace(np.log10(3e3), 7, 41)
    f, h = change(f, ifresponse.response(f, SHAPE))
    with pytest.raises(MeasureError, match=message):
        ifresponse.fit(f, h)


def held_rows(stepped="abc"):
    rows = []
    for state, signs in STATES.items():
        for path, code in [(path, code) for path in stepped for code in blocks.CODES
                           if code != blocks.MID_CODE or path == stepped[0]]:
            gains = np.array([1.0, 1.1, 0.9]) * (1 + 0.02j * code) + 0.01 * (path == "b")
            output = np.dot(signs, gains)
            rows.append([state, path, str(code), f"{output.real:.9g}", f"{output.imag:.9g}"])
    return rows


def test_held_gains_solved_per_path_and_code():
    gains = blocks.held_gains(held_rows())
    assert len(gains) == 24
    assert gains["b", 6] == pytest.approx(np.array([1.0, 1.1, 0.9]) * (1 + 0.12j) + 0.01)
    assert gains["c", 4] == pytest.approx(gains["a", 4])


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[1:], "lacks the held states 101"),
    (lambda rows: rows + rows[:1], "twice"),
    (lambda rows: [rows[0][:2] + ["9"] + rows[0][3:]] + rows[1:], "unreadable row"),
    (lambda rows: [rows[0][:3] + ["nan", "0"]] + rows[1:], "unreadable row"),
    (lambda rows: [row for row in rows if row[1:3] != ["a", "4"]], "0 mid-code"),
])
def test_held_gains_refused(change, message):
    with pytest.raises(MeasureError, match=message):
        blocks.held_gains(change(held_rows()))


def test_noise_density_at_2mhz(tmp_path):
    write_wrdata(tmp_path / "noise.txt", ("frequency", [1.9e6, 2e6]), onoise_spectrum=[3.3e-7, 3.2e-7])
    assert noise_density(tmp_path) == pytest.approx(3.2e-7 ** 2)
    write_wrdata(tmp_path / "noise.txt", ("frequency", [1.9e6, 2.1e6]), onoise_spectrum=[3.3e-7, 3.2e-7])
    with pytest.raises(MeasureError, match="no single point at 2 MHz"):
        noise_density(tmp_path)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(MeasureError, match="noise.txt"):
        noise_density(tmp_path)


@pytest.mark.parametrize("devices, gain", [(1.2e-13, 10.5), (3e-15, 3.0)])
def test_noise_figure_as_the_noise_bench_estimates_it(devices, gain):
    # the model's density holds the devices and the source with its folded terms
    density = devices + (1 + FOLDED_LIMIT) * 2 * 4 * BOLTZMANN * T0 * 450 * gain**2
    found = noise_figure_db(1e9 * np.sqrt(density), 20 * np.log10(gain))
    assert found == pytest.approx(nf_dsb_db(devices, gain), abs=1e-9)
    assert noise_figure_db(1e9 * np.sqrt(2 * density), 20 * np.log10(gain)) == pytest.approx(found + 3.0103, abs=1e-4)


def test_chain_gain_from_pins_and_emf(tmp_path):
    t = np.arange(0, 0.3e-6 + 1e-15, 2e-12)
    emf = 1e-3 * np.cos(2 * np.pi * WANTED * t)
    pin = 0.54 * emf + 0.02 * np.cos(2 * np.pi * 3 * LO * t) + 1e-4 * np.cos(2 * np.pi * (3 * LO - 2e6) * t)
    out = 0.54e-3 * 19.7 * np.cos(2 * np.pi * 2e6 * t + 0.4) + 0.01 * np.exp(-t / 18e-9)
    write_wrdata(tmp_path / "chain.dat", ("time", t), vif=out, vpin=pin, vemf=emf)
    from_pins, from_emf = chain_gain(tmp_path)
    assert from_pins == pytest.approx(20 * np.log10(19.7), abs=0.01)
    assert from_emf == pytest.approx(20 * np.log10(0.54 * 19.7), abs=0.01)


def test_bench_without_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        bench(tmp_path)
