import json

import numpy as np
import pytest

from measure import blocks, channels, model
from spicefiles import write_wrdata
from sweeps import channels as record

GATE = np.arange(-0.3, 1.6005, 1e-3)
CONDUCTANCE = 1.4e-3 * (1 + np.tanh((GATE - 0.6) / 0.01)) / 2


def write_drives(folder, lo, name):
    """Sharp 50% drives at f_LO = lo, the three quads 120 degrees apart, over four periods."""
    period = 1 / lo
    t = np.linspace(period, 5 * period, 8001)
    vectors = {}
    for index, path in enumerate("abc"):
        shape = 1.2 * np.tanh(12 * np.sin(2 * np.pi * lo * t - 2 * np.pi * index / 3))
        vectors[f"lop_{path}"] = 0.6 + shape / 2
        vectors[f"lon_{path}"] = 0.6 - shape / 2
    write_wrdata(folder / name, ("time", t), **vectors)


def test_channels_every_20_mhz_with_the_lo_2_mhz_below_a_third():
    assert channels.CHANNELS_MHZ[0] == 5500 and channels.CHANNELS_MHZ[-1] == 5800
    assert np.all(np.diff(channels.CHANNELS_MHZ) == 20)
    assert channels.lo_hz(5800) == pytest.approx(5798e6 / 3)
    assert channels.TRIM_CHANNEL_MHZ in channels.CHANNELS_MHZ


def test_lo_deck_runs_four_periods_of_its_own_lo_and_names_its_drives():
    body = blocks.lo_body("* none", channels.lo_hz(5500), "drives_5500.txt")
    tran = next(line for line in body.splitlines() if line.startswith("tran"))
    _, step, stop, start = tran.split()
    period = 3 / 5498e6
    assert float(stop) == pytest.approx(4 * period, rel=1e-5)
    assert float(start) == pytest.approx(period, rel=1e-5)
    assert "wrdata drives_5500.txt lop_a" in body and "wrdata drives.txt" not in body


def test_top_channel_deck_is_the_model_bench_s():
    body = blocks.lo_body("* none")
    assert "tran 5e-12 2.07039e-09 5.17598e-10" in body and "wrdata drives.txt" in body
    deck = blocks.deck("title", "h.spice", "n.spice", body, lo=channels.lo_hz(5600))
    assert ".param flo=1.866e+09" in deck


def test_coefficients_at_another_lo(tmp_path):
    lo = channels.lo_hz(5600)
    write_drives(tmp_path, lo, "drives_5600.txt")
    write_wrdata(tmp_path / "switch_g.txt", ("v-sweep", GATE), g=CONDUCTANCE)
    found = model.path_coefficients(tmp_path, "drives_5600.txt", 1 / lo)
    third = [found[path][3] for path in "abc"]
    assert abs(third[0]) == pytest.approx(2 / (3 * np.pi), rel=0.02)
    # the third harmonics of the three paths line up, the fundamentals turn by 120 degrees
    assert np.degrees(np.angle(third[1] / third[0])) == pytest.approx(0, abs=0.5)
    turn = np.degrees(np.angle(found["b"][1] / found["a"][1])) % 360
    assert min(abs(turn - 120), abs(turn - 240)) < 0.5


def test_coefficients_need_the_channel_s_own_period(tmp_path):
    write_drives(tmp_path, channels.lo_hz(5500), "drives_5500.txt")
    write_wrdata(tmp_path / "switch_g.txt", ("v-sweep", GATE), g=CONDUCTANCE)
    # taken at the top channel's period, the drives' phase walks through the record
    top = model.path_coefficients(tmp_path, "drives_5500.txt", blocks.PERIOD)
    right = model.path_coefficients(tmp_path, "drives_5500.txt", 1 / channels.lo_hz(5500))
    assert abs(abs(top["a"][3]) - abs(right["a"][3])) > 0.01


def write_sample(folder, sample, rejection, codes="455"):
    folder.mkdir(parents=True)
    rows = []
    for index, channel in enumerate(channels.CHANNELS_MHZ):
        rows.append({"channel_mhz": channel, "lo_mhz": channels.lo_hz(channel) / 1e6, "cg_db": 26.0 + 0.01 * sample,
                     "cg_emf_db": 20.6, "rejection_db": rejection - 0.1 * index,
                     "trimmed_cg_db": 26.3, "trimmed_rejection_db": rejection + 5 - 0.2 * index})
    channels.write_table(folder / "channels.txt", rows)
    miss = "listed miss: case 0 ends 7.0 dB under the lattice's best rejection\n" if sample == 2 else ""
    (folder / "command.log").write_text(f"{miss}trim_codes = {int(codes)}\n")
    (folder / f"params_{channels.TRIM_CHANNEL_MHZ}.txt").write_text("settle_s 1e-6\n")


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "SAMPLES", 3)
    for corner in record.CORNERS:
        for sample in (1, 2, 3):
            write_sample(tmp_path / "spec" / "channels" / f"{corner}_sample_{sample}", sample, 30 + 4 * sample,
                         codes="045" if sample == 1 else "455")
    return tmp_path


def test_summary_takes_the_worst_sample_per_channel(runs):
    found = record.collect(runs)
    table = record.summary(found)
    top = table["tt", 5800]
    assert top["before_sample"] == 1 and top["before_db"] == pytest.approx(34 - 1.5)
    assert top["after_db"] == pytest.approx(39 - 3.0)
    assert top["cg_db_mean"] == pytest.approx(26.02)
    assert top["under"] == 0
    assert table["ss_hot", 5500]["under"] == 0


def test_packet_inputs_name_the_worst_sample_at_the_trim_channel(runs):
    found = record.collect(runs)
    chosen = record.worst_at_trim(found)
    assert chosen["tt"]["sample"] == 1 and chosen["tt"]["codes"] == "045"
    assert chosen["tt"]["params"].endswith("tt_sample_1/params_5800.txt")
    json.dumps(chosen)
    assert found["tt"][2][3] == ["case 0 ends 7.0 dB under the lattice's best rejection"]
    text = record.document(record.summary(found), found, chosen, "a run", ["channels tt: ..."])
    assert "- sample 2: case 0 ends 7.0 dB" in text
    text = record.csv(record.summary(found), "a run")
    assert text.splitlines()[1] == "corner,channel_mhz,cg_db_mean,rejection_before_worst_db,rejection_after_worst_db"
    assert len(text.splitlines()) == 2 + 2 * len(channels.CHANNELS_MHZ)


def test_a_missing_sample_stops_the_record(runs):
    (runs / "spec" / "channels" / "ss_hot_sample_2" / "channels.txt").unlink()
    with pytest.raises(SystemExit, match="ss_hot_sample_2/channels.txt is missing"):
        record.collect(runs)


def test_a_garbled_table_stops_the_record(runs):
    path = runs / "spec" / "channels" / "tt_sample_3" / "channels.txt"
    path.write_text(path.read_text().replace("5620", "56x0"))
    with pytest.raises(SystemExit, match="not a number"):
        record.collect(runs)


def test_the_record_configuration_has_no_faults_and_one_include_free_text():
    text = record.configuration()
    assert "[[fault]]" not in text and "include =" not in text
    assert 'name = "channels"' in text and "samples = 30" in text
