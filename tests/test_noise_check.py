import numpy as np
import pytest

from measure import MeasureError
from measure.noise import density_at, hold_weight
from measure.noise_check import sigma, with_switch_sources

HOLD = 1e-10


def held_noise(seed, sigma_v, stop, hold=HOLD):
    """A random value held for each hold, as trrandom gives it, with a step at each change."""
    values = np.random.default_rng(seed).normal(0, sigma_v, int(round(stop / hold)))
    starts = np.arange(values.size) * hold
    t = np.column_stack([starts, starts + 0.999 * hold]).ravel()
    return t, np.repeat(values, 2)


def test_density_of_held_noise():
    # near DC a held random source has the density 2 sigma^2 T_hold
    found = [density_at(*held_noise(seed, 1e-3, 2.25e-6), 2e6, 0.2e-6, 1e-6, 3) for seed in range(40)]
    assert np.mean(found) == pytest.approx(2 * 1e-6 * HOLD, rel=0.25)


def test_density_of_a_tone_is_not_aliased():
    # a 1 mv tone at the lo, on an uneven grid of 5 to 20 ps steps as the simulator takes them,
    # leaves less at 2 mhz than 1 nv/sqrt(hz), a thousandth of the check's scaled output
    t = np.cumsum(np.random.default_rng(3).uniform(5e-12, 20e-12, 200_000))
    tone = 1e-3 * np.sin(2 * np.pi * 1.932e9 * t)
    assert density_at(t, tone, 2e6, 0.2e-6, 1e-6, 3) < 1e-18


def test_density_of_a_known_sine():
    # a sine of amplitude a at the read frequency, Hann-windowed: |X|^2 = (a T / 4)^2
    t = np.linspace(0, 2.3e-6, 200_001)
    found = density_at(t, 2e-3 * np.cos(2 * np.pi * 2e6 * t), 2e6, 0.2e-6, 1e-6, 3)
    assert found == pytest.approx(2 * (2e-3 * 1e-6 / 4) ** 2 / (0.375 * 1e-6), rel=1e-3)


@pytest.mark.parametrize("start, length, count", [(0.2e-6, 1e-6, 4), (-1e-9, 1e-6, 1), (0.2e-6, 0.5e-6, 3),
                                                  (0.2e-6, 1e-6, 0)])
def test_density_refuses(start, length, count):
    t = np.linspace(0, 2.3e-6, 20_001)
    with pytest.raises(MeasureError):
        density_at(t, np.zeros_like(t), 2e6, start, length, count)


def test_hold_weight():
    assert hold_weight(0.0 + 1e-3, 50e-12) == pytest.approx(1.0)
    assert hold_weight(3 * 1.932e9, 50e-12) == pytest.approx(np.sinc(0.2898) ** 2)
    assert hold_weight(1 / 50e-12, 50e-12) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        hold_weight(1e9, 0.0)


QUAD = """.subckt switch_quad rf_p rf_n lop lon if_p if_n vss
XM1 rf_p lop if_p vss sg13_lv_nmos w=1u l=0.13u
XM2 rf_n lop if_n vss sg13_lv_nmos w=1u l=0.13u
XM3 rf_p lon if_n vss sg13_lv_nmos w=1u l=0.13u
XM4 rf_n lon if_p vss sg13_lv_nmos w=1u l=0.13u
.ends switch_quad
"""


def test_switch_sources_in_series():
    text = with_switch_sources("* other\n" + QUAD + "XM5 a lop if_p vss sg13_lv_nmos\n")
    assert "XM1 rf_p lop if_p_xm1 vss sg13_lv_nmos w=1u l=0.13u" in text
    assert "VN1 if_p_xm1 if_p dc 0 trrandom(2 {noise_hold} 0 {sigma_switch})" in text
    assert "VN4 if_p_xm4 if_p dc 0" in text
    assert text.count("trrandom") == 4
    # a device outside the quad is left alone
    assert text.endswith("XM5 a lop if_p vss sg13_lv_nmos\n")


@pytest.mark.parametrize("netlist", ["* the extraction has no switch_quad\n", QUAD.replace("XM4", "* XM4")])
def test_switch_sources_refuse(netlist):
    with pytest.raises(MeasureError):
        with_switch_sources(netlist)


def test_sigma_is_scaled_4ktr():
    # ten times the amplitude of 4kTR held for 50 ps
    assert sigma(700.0, 300.0) == pytest.approx(10 * np.sqrt(4 * 1.380649e-23 * 300 * 700 / 1e-10), rel=1e-12)
