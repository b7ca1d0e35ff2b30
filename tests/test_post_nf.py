import shutil
from pathlib import Path

import numpy as np
import pytest
from spicefiles import spoil, time_axis, write_wrdata

from measure import MeasureError
from measure.nf import LO, STOP, WANTED, measure
from measure.noise import BOLTZMANN, FOLDED_LIMIT

GAIN = 7.5
EMF = 1e-3
EXCESS = 20.0

# 12 points in a period of the rf tone, where the fit reads it 2.3% low
STEP = 1 / (12 * WANTED)
SLACK_DB = 0.25


def source_density():
    return 2 * GAIN ** 2 * 4 * BOLTZMANN * 290 * 450


GROUPS = Path(__file__).parent / "cases" / "noise_groups"


def write_noise(folder, freq=(1.9e6, 2e6)):
    for name in ("cells.spice", "run.sp", "noise_groups.txt"):
        shutil.copy(GROUPS / name, folder / name)
    # ten times the noise at 1.9 mhz, so that the wrong point shows
    spectrum = np.sqrt(EXCESS * source_density()) * np.array([10.0, 1.0])
    return write_wrdata(folder / "noise.dat", ("frequency", freq), onoise_spectrum=spectrum)


def write_gain(folder, stop=STOP):
    t = time_axis(stop, STEP)
    vemf = EMF * np.cos(2 * np.pi * WANTED * t + 0.3)
    vif = 0.6 + GAIN * EMF * np.cos(2 * np.pi * (WANTED - 3 * LO) * t - 2.1)
    vif += 1e-3 * np.cos(2 * np.pi * 3 * LO * t)
    return write_wrdata(folder / "gain.dat", ("time", t), vif=vif, vemf=vemf)


def test_known_noise_figure(tmp_path, printed):
    write_noise(tmp_path)
    write_gain(tmp_path)
    measure(tmp_path)
    figures = printed()
    assert figures["nf_db"] == pytest.approx(10 * np.log10(1 + FOLDED_LIMIT + EXCESS), abs=SLACK_DB)
    assert figures["out_noise_nv"] == pytest.approx(1e9 * np.sqrt(EXCESS * source_density()), rel=1e-5)
    assert figures["gain_emf_db"] == pytest.approx(20 * np.log10(GAIN), abs=SLACK_DB)
    assert figures["share_switch_pct"] == pytest.approx(100 * 36 / 71, rel=1e-5)
    assert figures["share_lna_p_flicker_pct"] == pytest.approx(100 * 9 / 71, rel=1e-5)


def test_no_point_at_2mhz(tmp_path):
    write_noise(tmp_path, freq=(1.9e6, 2.1e6))
    write_gain(tmp_path)
    with pytest.raises(MeasureError, match="2 MHz"):
        measure(tmp_path)


def test_missing_gain_run(tmp_path, run_main):
    write_noise(tmp_path)
    with pytest.raises(MeasureError, match="gain.dat"):
        measure(tmp_path)
    code, message = run_main(measure, tmp_path)
    assert code == 1 and "gain.dat" in message


def test_garbled_noise(tmp_path):
    spoil(write_noise(tmp_path), 3, " 2.00000000e+06  1.2e-8.5")
    with pytest.raises(MeasureError, match="line 3"):
        measure(tmp_path)


def test_zero_noise(tmp_path):
    write_wrdata(tmp_path / "noise.dat", ("frequency", [1.9e6, 2e6]), onoise_spectrum=[1e-8, 0.0])
    write_gain(tmp_path)
    with pytest.raises(MeasureError, match="not positive"):
        measure(tmp_path)


def test_gain_run_too_short(tmp_path):
    write_noise(tmp_path)
    write_gain(tmp_path, stop=STOP - 0.05e-6)
    with pytest.raises(MeasureError, match="window"):
        measure(tmp_path)


@pytest.mark.parametrize("name", ["noise_groups.txt", "cells.spice", "run.sp"])
def test_missing_group_input(tmp_path, name):
    write_noise(tmp_path)
    write_gain(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=name.replace(".", r"\.")):
        measure(tmp_path)


def test_groups_at_another_frequency(tmp_path):
    write_noise(tmp_path)
    write_gain(tmp_path)
    spoil(tmp_path / "noise_groups.txt", 1, "frequency = 1.900000e+06")
    with pytest.raises(MeasureError, match="not at 2 MHz"):
        measure(tmp_path)
