import numpy as np
import pytest

from measure import MeasureError
from measure.noise import BOLTZMANN, folded_share, nf_dsb_db


def source_density(gain, r_source=450.0, t0=290.0):
    return 2 * gain ** 2 * 4 * BOLTZMANN * t0 * r_source


def test_folded_first_terms():
    assert folded_share(highest=9) == pytest.approx(1 / 9, rel=1e-12)
    assert folded_share(highest=20) == pytest.approx(1 / 9 + 1 / 25, rel=1e-12)
    assert folded_share(highest=21) == pytest.approx(1 / 9 + 1 / 25 + 1 / 49, rel=1e-12)


def test_folded_limit():
    assert folded_share() == pytest.approx(np.pi ** 2 / 8 - 1, rel=1e-12)
    assert folded_share() == pytest.approx(0.2337, abs=1e-4)
    assert folded_share(highest=3e6) == pytest.approx(folded_share(), abs=1e-6)
    assert folded_share(highest=999) < folded_share(highest=3e6) < folded_share()


@pytest.mark.parametrize("highest", [3, 8.9, np.nan, "ninth"])
def test_folded_refuses(highest):
    with pytest.raises(MeasureError):
        folded_share(highest=highest)


def test_nf_known_ratio():
    gain = 7.5
    assert nf_dsb_db(5 * source_density(gain), gain) == pytest.approx(
        10 * np.log10(6 + np.pi ** 2 / 8 - 1), abs=1e-9)
    assert nf_dsb_db(5 * source_density(gain), -gain, folded=0) == pytest.approx(
        10 * np.log10(6), abs=1e-9)


def test_nf_source_and_temperature():
    density = 3 * source_density(4.0, r_source=50.0, t0=300.0)
    assert nf_dsb_db(density, 4.0j, r_source=50.0, folded=0.1, t0=300.0) == pytest.approx(
        10 * np.log10(4.1), abs=1e-9)
    assert nf_dsb_db(density, 4.0, folded=0.1) == pytest.approx(
        10 * np.log10(1.1 + 3 * 50 * 300 / (450 * 290)), abs=1e-9)


@pytest.mark.parametrize("out_noise, gain", [(0.0, 10.0), (-1e-15, 10.0), (np.nan, 10.0),
                                             (1e-15, 0.0), (1e-15, np.inf), ([1e-15, 2e-15], 10.0)])
def test_nf_refuses(out_noise, gain):
    with pytest.raises(MeasureError):
        nf_dsb_db(out_noise, gain)


def test_nf_refuses_bad_settings():
    with pytest.raises(MeasureError):
        nf_dsb_db(1e-15, 10.0, r_source=0.0)
    with pytest.raises(MeasureError):
        nf_dsb_db(1e-15, 10.0, folded=-0.2)
    with pytest.raises(MeasureError):
        nf_dsb_db(1e-15, 10.0, t0=0.0)
