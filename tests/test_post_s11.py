import numpy as np
import pytest
from spicefiles import spoil, time_axis, write_wrdata

from measure import MeasureError
from measure.s11 import IMAGE_OFFSET, START, STOP, measure
EMF = 20e-3
# port impedances at the tone and at its image, the latter matched badly on purpose
IMPEDANCE = 31 + 12j
IMAGE_IMPEDANCE = 4 - 20j


def gamma(z):
    return (z - 50) / (z + 50)


def write_port(folder, rf, impedance=IMPEDANCE, stop=STOP):
    t = time_axis(stop, 1 / (10 * rf))
    vport = np.zeros_like(t)
    iport = np.zeros_like(t)
    # the mixer sends the image back at a fifth of the tone's level
    for frequency, z, emf in ((rf, impedance, EMF), (rf - IMAGE_OFFSET, IMAGE_IMPEDANCE, 0.2 * EMF)):
        current = emf / (50 + z) * np.exp(2j * np.pi * frequency * t + 0.8j)
        vport += np.real(z * current)
        iport += np.real(current)
    # lo feedthrough far from the tones
    lo = (rf - 2e6) / 3
    vport += 2e-3 * np.cos(2 * np.pi * lo * t)
    return write_wrdata(folder / "s11.dat", ("time", t), vport=vport, iport=iport)


@pytest.mark.parametrize("rf_mhz", [5500, 5800])
def test_known_reflection(tmp_path, printed, monkeypatch, rf_mhz):
    monkeypatch.setenv("SIGNOFF_RF_MHZ", str(rf_mhz))
    write_port(tmp_path, rf_mhz * 1e6)
    measure(tmp_path)
    assert printed()["s11_db"] == pytest.approx(20 * np.log10(abs(gamma(IMPEDANCE))), abs=0.01)


def test_frequency_not_given(tmp_path, monkeypatch, run_main):
    monkeypatch.delenv("SIGNOFF_RF_MHZ", raising=False)
    write_port(tmp_path, 5800e6)
    with pytest.raises(MeasureError, match="SIGNOFF_RF_MHZ"):
        measure(tmp_path)
    code, message = run_main(measure, tmp_path)
    assert code == 1 and "SIGNOFF_RF_MHZ" in message


@pytest.mark.parametrize("setting", ["5.8G", ""])
def test_frequency_garbled(tmp_path, monkeypatch, setting):
    monkeypatch.setenv("SIGNOFF_RF_MHZ", setting)
    write_port(tmp_path, 5800e6)
    with pytest.raises(MeasureError, match="SIGNOFF_RF_MHZ"):
        measure(tmp_path)


def test_record_too_short(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RF_MHZ", "5800")
    write_port(tmp_path, 5800e6, stop=STOP - 0.02e-6)
    with pytest.raises(MeasureError, match="not inside the data"):
        measure(tmp_path)


def test_garbled_row(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RF_MHZ", "5800")
    spoil(write_port(tmp_path, 5800e6), 300, " 1.0e-9  0.01  i")
    with pytest.raises(MeasureError, match="line 300"):
        measure(tmp_path)


def test_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RF_MHZ", "5800")
    with pytest.raises(MeasureError, match="s11.dat"):
        measure(tmp_path)
