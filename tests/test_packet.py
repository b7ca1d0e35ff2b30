import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from icarus import compile_model, run_model

from measure import MeasureError, realmodel, tones
from sweeps import packet

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_top.txt"
QUIET = CASE.read_text().replace("noise_device 1e-14", "noise_device 0").replace("noise_source 1.6e-15",
                                                                                 "noise_source 0")
PERIOD = 10e-9


@pytest.fixture(scope="module")
def packet_top(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("packet"), "packet_top")


@pytest.fixture(scope="module")
def model_top(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"), "model_top")


def run_packet(compiled, folder, params, third, first, *arguments):
    """Exit code, printed figures, output and the record of packet_top on one stimulus."""
    t = np.arange(third.size) * PERIOD
    packet.write_stimulus(folder / "stimulus.txt", t, third, first)
    code, printed, output = run_model(compiled, params, folder, f"+stimulus={folder / 'stimulus.txt'}",
                                      f"+record={folder / 'record.txt'}", *arguments)
    record = np.loadtxt(folder / "record.txt", skiprows=1) if code == 0 else None
    return code, printed, output, t, record


def amplitude_db(t, y, frequency):
    # the last 40 us, whole periods of every tone tried, long after the low section has settled
    return 20 * math.log10(abs(tones.fit(t, y, [frequency], t[-1] - 40e-6, t[-1])[frequency]))


@pytest.mark.parametrize("frequency", [125e3, 1e6, 2e6, 3.875e6])
def test_filter_follows_the_if_response(packet_top, model_top, tmp_path, frequency):
    t = np.arange(25000) * PERIOD
    tone, silence = np.exp(2j * np.pi * frequency * t), np.zeros(t.size)
    _, expected, _ = run_model(model_top, QUIET, tmp_path, f"+if_hz={frequency}")

    code, _, output, t, record = run_packet(packet_top, tmp_path, QUIET, tone, silence)
    assert code == 0, output
    assert amplitude_db(t, record, frequency) == pytest.approx(expected["cg_emf_db"], abs=0.05)

    # the blocker's band, at the fundamental's gain
    code, _, output, t, record = run_packet(packet_top, tmp_path, QUIET, silence, tone)
    assert code == 0, output
    assert amplitude_db(t, record, frequency) == pytest.approx(expected["cg_emf_db"] - expected["rejection_db"],
                                                               abs=0.05)


def test_noise_density_and_figures(packet_top, model_top, tmp_path):
    silence = np.zeros(50000)
    code, printed, output, _, record = run_packet(packet_top, tmp_path, CASE.read_text(), silence, silence, "+seed=5")
    assert code == 0, output
    _, reference, _ = run_model(model_top, CASE.read_text(), tmp_path)
    for name in ("cg_emf_db", "rejection_db", "out_noise_nv"):
        assert printed[name] == pytest.approx(reference[name], rel=1e-6)
    assert printed["samples"] == silence.size and printed["period_ns"] == pytest.approx(10)

    # one-sided density of white noise: variance times twice the period
    density = (1e-9 * printed["out_noise_nv"]) ** 2
    assert np.var(record) * 2 * PERIOD == pytest.approx(density, rel=0.03)
    _, _, _, _, again = run_packet(packet_top, tmp_path, CASE.read_text(), silence, silence, "+seed=5")
    _, _, _, _, other = run_packet(packet_top, tmp_path, CASE.read_text(), silence, silence, "+seed=6")
    assert np.array_equal(record, again) and not np.array_equal(record, other)


def test_snr_of_a_known_record():
    # bit 0 throughout: on and off symbols alternate, 8 us a pair, 32 pairs
    pattern = packet.symbols(np.zeros(16, int))
    t = np.arange(pattern.size * 400) * PERIOD
    # in the channel on whole FFT bins, so the band limit leaves them as they are
    inside = 0.3 * np.cos(2 * np.pi * 1e6 * t) + np.cos(2 * np.pi * 2e6 * t) * (1 + np.sin(2 * np.pi * 125e3 * t))
    outside = 5 * np.cos(2 * np.pi * 7.5e6 * t) + 2 * np.sin(2 * np.pi * 20e6 * t)

    into = np.round(t / PERIOD).astype(int) % 400
    on = (pattern[np.arange(t.size) // 400] == 1) & (into >= 50)
    off = (pattern[np.arange(t.size) // 400] == 0) & (into >= 50)
    expected = 10 * math.log10((np.mean(inside[on] ** 2) - np.mean(inside[off] ** 2)) / np.mean(inside[off] ** 2))
    assert expected > 3
    assert packet.snr_db(inside + outside, pattern) == pytest.approx(expected, abs=1e-6)
    assert packet.snr_db(inside, pattern, limit=False) == pytest.approx(expected, abs=1e-9)

    with pytest.raises(MeasureError, match="holds"):
        packet.snr_db(inside[:-1], pattern)
    with pytest.raises(MeasureError, match="does not stand above"):
        packet.snr_db(np.cos(2 * np.pi * 1e6 * t), pattern)


def test_stimulus_level():
    pattern = packet.symbols(packet.bit_sequence())
    assert list(pattern[:8]) == list(packet.MANCHESTER[int(packet.bit_sequence()[0])]
                                     + packet.MANCHESTER[int(packet.bit_sequence()[1])])
    t, envelope = packet.wanted(-70.0, pattern)
    on = np.repeat(pattern, 400) == 1
    power = np.mean(np.abs(envelope[on]) ** 2) / 2 / (4 * 450)
    assert 10 * math.log10(power / 1e-3) == pytest.approx(-70.0, abs=0.05)
    assert not np.any(envelope[~on])

    # 13 subcarriers 312.5 kHz apart about 2 MHz, equal in power; the last 3.2 us are one period of them
    start = np.flatnonzero(pattern)[0] * 400 + 80
    within = envelope[start:start + 320] * np.exp(-2j * np.pi * 2e6 * t[start:start + 320])
    spectrum = np.abs(np.fft.fft(within)) / within.size
    carriers = np.arange(-6, 7) % 320
    assert np.allclose(spectrum[carriers], math.sqrt(8 * 450 * 1e-10 / 13), rtol=1e-6)
    assert np.sum(np.delete(spectrum, carriers) ** 2) < 1e-12 * np.sum(spectrum ** 2)

    blocker = packet.blocker(t, -20.0)
    assert np.mean(np.abs(blocker) ** 2) / 2 / (4 * 450) == pytest.approx(1e-5, rel=1e-9)


def test_sensitivity_and_analytic_snr():
    levels = np.array([-80.0, -77.5, -75.0, -72.5])
    assert packet.crossing(levels, [5.0, 9.0, 11.0, 14.0]) == pytest.approx(-75 + 2.5 / 3)
    with pytest.raises(MeasureError, match="does not rise"):
        packet.crossing(levels, [5.0, 7.0, 9.0, 11.0])
    # -174 dBm/Hz, 4 MHz, the noise figure and the image band
    assert packet.analytic_snr_db(-74.0, 18.0) == pytest.approx(-74 + 173.98 - 66.02 - 18 - 3.01, abs=0.01)
    assert packet.analytic_snr_db(-74.0, 18.0, packet.noise_floor_dbm(18.0)) == pytest.approx(
        packet.analytic_snr_db(-74.0, 18.0) - 10 * math.log10(2))


@pytest.mark.parametrize("text, message", [
    (None, "cannot open"),
    ("", "holds no samples"),
    ("0 1 0 0 0\n", "holds one sample"),
    ("0 1 0 0 0\n1e-8 1 0 0 0\n2e-8 1 0 x 0\n", "unreadable line 3"),
    ("0 1 0 0 0\n1e-8 1 0 0 0\n2e-8 1 0 0\n", "unreadable line 3"),
    ("0 1 0 0 0\n1e-8 1 0 0 0\n2.5e-8 1 0 0 0\n", "off the sample period"),
    ("0 1 0 0 0\n0 1 0 0 0\n", "0 s apart"),
])
def test_bad_stimulus_stops_the_model(packet_top, tmp_path, text, message):
    stimulus = tmp_path / "stimulus.txt"
    if text is not None:
        stimulus.write_text(text)
    code, printed, output = run_model(packet_top, CASE.read_text(), tmp_path, f"+stimulus={stimulus}",
                                      f"+record={tmp_path / 'record.txt'}")
    assert code != 0 and message in output
    assert "samples" not in printed


def test_bad_stimulus_stops_the_record(packet_top, tmp_path):
    (tmp_path / "params.txt").write_text(CASE.read_text())
    (tmp_path / "stimulus.txt").write_text("0 1 0 0 0\n1e-8 1 0 0 0\n2e-8 1 0 0.5.5 0\n")
    with pytest.raises(MeasureError, match="unreadable line 3"):
        realmodel.execute(packet_top, tmp_path / "run.log", [f"+params={tmp_path / 'params.txt'}",
                          f"+stimulus={tmp_path / 'stimulus.txt'}", f"+record={tmp_path / 'record.txt'}"])
    (tmp_path / "record.txt").write_text("if_out\n1.0\n2.0\n")
    with pytest.raises(MeasureError, match="holds 2 readable samples"):
        packet.read_record(tmp_path / "record.txt", 3)
    (tmp_path / "record.txt").write_text("if_out\n1.0\nnan\n2.0\n")
    with pytest.raises(MeasureError):
        packet.read_record(tmp_path / "record.txt", 3)


def test_inputs_are_checked(tmp_path):
    inputs = tmp_path / "inputs.json"
    inputs.write_text('{"run": "a run", "corners": {"tt": {"params": "%s", "codes": "444", "sample": 3, '
                      '"channel_mhz": 5800}}}' % CASE)
    assert packet.read_inputs(inputs)["corners"]["tt"]["params"] == CASE
    for text, message in [("{", "cannot read"), ('{"corners": {}}', "run"),
                          ('{"run": "a run", "corners": {"tt": {"params": "missing.txt", "codes": "444", '
                           '"sample": 3, "channel_mhz": 5800}}}', "missing"),
                          ('{"run": "a run", "corners": {"tt": {"params": "%s", "codes": "48", "sample": 3, '
                           '"channel_mhz": 5800}}}' % CASE, "three digits")]:
        inputs.write_text(text)
        with pytest.raises(SystemExit, match=message):
            packet.read_inputs(inputs)
    with pytest.raises(SystemExit, match="cannot read"):
        packet.read_inputs(tmp_path / "absent.json")

    # the command stops on missing inputs before it runs anything
    done = subprocess.run(["python3", "-m", "sweeps.packet", str(tmp_path / "absent.json")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "cannot read the inputs" in done.stderr
