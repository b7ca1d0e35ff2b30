import os

import pytest

from measure import MeasureError
from measure.cputime import measure, table

# seconds between the deck's and the log's modification times; None leaves the deck out
RUNS = {
    ("chain", "tt"): 1312.5,
    ("noise", "ss_cold"): 845.25,
    ("s11", "tt_rf_mhz_5500"): 402.75,
    ("startup", "tt"): None,
}
START = 1_700_000_000.0


def write_runs(folder):
    for (bench, point), seconds in RUNS.items():
        place = folder / "polka_triplet" / "spec" / bench / point
        place.mkdir(parents=True)
        log = place / "run.log"
        log.write_text("Circuit: polka-triplet\n")
        os.utime(log, (START + (seconds or 0), START + (seconds or 0)))
        if seconds is not None:
            deck = place / "run.sp"
            deck.write_text("* deck\n")
            os.utime(deck, (START, START))
    # a cell's extraction log lies outside spec/ and does not count
    other = folder / "polka_triplet" / "extract" / "core" / "tt"
    other.mkdir(parents=True)
    (other / "run.log").write_text("extraction\n")


def test_table(tmp_path):
    write_runs(tmp_path)
    assert sorted(table(tmp_path)) == sorted((bench, point, seconds) for (bench, point), seconds in RUNS.items())


def test_command_bench(tmp_path):
    # a command bench's own decks and logs sit beside its command line and do not count apart
    place = tmp_path / "spec" / "headroom" / "ss_cold"
    place.mkdir(parents=True)
    for name, at in (("command.log.cmd", START), ("headroom.sp", START + 1), ("headroom.log", START + 20),
                     ("command.log", START + 21.5)):
        (place / name).write_text("x\n")
        os.utime(place / name, (at, at))
    assert table(tmp_path) == [("headroom", "ss_cold", 21.5)]


def test_log_before_deck_is_negative(tmp_path):
    # a swapped pair of files would show as a negative time, not as a plausible one
    place = tmp_path / "spec" / "chain" / "tt"
    place.mkdir(parents=True)
    (place / "run.sp").write_text("* deck\n")
    (place / "run.log").write_text("log\n")
    os.utime(place / "run.sp", (START + 10, START + 10))
    os.utime(place / "run.log", (START, START))
    assert table(tmp_path) == [("chain", "tt", -10.0)]


def test_printed_total(tmp_path, capsys):
    write_runs(tmp_path)
    measure(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    rows = {tuple(line.split()[:2]): line.split(maxsplit=2)[2] for line in lines[1:-1]}
    assert rows == {
        ("chain", "tt"): "1312.5",
        ("noise", "ss_cold"): "845.2",
        ("s11", "tt_rf_mhz_5500"): "402.8",
        ("startup", "tt"): "no deck beside its log",
    }
    assert lines[-1] == "total 42.7 CPU minutes over 4 runs"


def test_no_logs(tmp_path, run_main):
    (tmp_path / "polka_triplet" / "spec").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no bench run logs"):
        measure(tmp_path)
    code, message = run_main(measure, tmp_path)
    assert code == 1 and "no bench run logs" in message
