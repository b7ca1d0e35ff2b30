import numpy as np
import pytest

from measure import MeasureError
from measure.blocks import LO, PERIOD, held_steps, nodesets
from measure.conversion import pin_over_emf
from measure.headroom import STATES
from measure.mismatch import (bench, crossings, drive_phase, gain_error, measure, on_resistance, phase_errors,
                              simulate)
from spicefiles import write_wrdata

IDEAL = (0.0, PERIOD / 3, 2 * PERIOD / 3)
BASE = 21.8 - 12.5j
# trim step of one code on its own path
STEP = 0.03
# a switch that turns on over about 40 mV about mid-rail, so that the pair's conductance sums to a
# constant and the balance crosses zero where the drive does
GATE = np.arange(-0.3, 1.6005, 1e-3)
CONDUCTANCE = 1.4e-3 * (1 + np.tanh((GATE - 0.6) / 0.01)) / 2


def solver_steps(start, stop, seed=7):
    """An uneven time grid of 2 to 6 ps steps, as a transient gives."""
    steps = np.random.default_rng(seed).uniform(2e-12, 6e-12, int((stop - start) / 2e-12) + 2)
    t = start + np.concatenate(([0], np.cumsum(steps)))
    return t[t <= stop]


def drive(t, delay, duty=0.5):
    """A differential drive that is high from delay to delay + duty * PERIOD in every period."""
    tilt = np.pi * (duty - 0.5)
    return 1.2 * np.tanh(6 * (np.sin(2 * np.pi * LO * (t - delay) - tilt) + np.sin(tilt)))


def write_drives(folder, delays=IDEAL, duties=(0.5, 0.5, 0.5), periods=4, t=None, shapes=None):
    t = solver_steps(2 * PERIOD, (2 + periods) * PERIOD) if t is None else t
    shapes = shapes or [drive(t, delay, duty) for delay, duty in zip(delays, duties)]
    vectors = {}
    for path, shape in zip("abc", shapes):
        vectors[f"lop_{path}"] = 0.6 + shape / 2
        vectors[f"lon_{path}"] = 0.6 - shape / 2
    return write_wrdata(folder / "drives.txt", ("time", t), **vectors)


def write_switches(folder, ron, order=1):
    rows = []
    for path in "abc":
        # state 101 holds quads a and c straight and b crossed
        on = (3, 4) if path == "b" else (1, 2)
        for device in (1, 2, 3, 4):
            gds = 1 / ron if device in on else 2e-10
            rows.append(f"switch_{path}{device} {gds:.6g}\n")
    path = folder / "switches.txt"
    path.write_text("".join(rows[::order]))
    return path


def write_paths(folder, gains, step=STEP):
    """Every path at every code, the others at mid-code; a code moves its own path's gain by step alone."""
    lines = []
    for state, signs in STATES.items():
        for stepped in "abc":
            for code in range(8):
                if code == 4 and stepped != "a":
                    continue
                moved = np.array(gains, dtype=complex)
                moved["abc".index(stepped)] *= 1 + step * (code - 4)
                output = np.dot(signs, moved)
                lines.append(f"{state} {stepped} {code} {output.real:.9G} {output.imag:.9G}\n")
    path = folder / "paths.txt"
    path.write_text("".join(lines))
    return path


def write_sample(folder, delays=IDEAL, gains=(1, 1, 1), ron=1080.0):
    write_drives(folder, delays)
    write_switches(folder, ron)
    write_wrdata(folder / "switch_g.txt", ("v-sweep", GATE), g=CONDUCTANCE)
    write_paths(folder, BASE * np.array(gains))
    write_wrdata(folder / "noise.txt", ("frequency", [1.9e6, 2e6]), onoise_spectrum=[1e-9, 1e-9])


def expected_db(fundamental_sum, third_sum, ron=1080.0):
    """Rejection from each band's path sum in units of one path: 2/pi and 2/(3 pi) coefficients, loading."""
    return 20 * np.log10(pin_over_emf(3, ron) * third_sum / (3 * pin_over_emf(1, ron) * fundamental_sum))


def test_crossings_resolve_a_tenth_of_a_picosecond():
    t = solver_steps(0, 3 * PERIOD)
    delay = 123.4567e-12
    times, rising = crossings(t, drive(t, delay))
    exact = delay + PERIOD / 2 * np.arange(times.size)
    assert times.size == 6
    assert np.max(np.abs(times - exact)) < 0.02e-12
    assert list(rising) == [True, False] * 3


@pytest.mark.parametrize("delay_ps, duty", [(40.0, 0.5), (301.7, 0.47), (77.7, 0.53)])
def test_drive_phase_and_duty(delay_ps, duty):
    t = solver_steps(2 * PERIOD, 6 * PERIOD)
    phase, measured = drive_phase(t, drive(t, delay_ps * 1e-12, duty), "a")
    centre = delay_ps * 1e-12 + duty * PERIOD / 2
    assert phase == pytest.approx((360 * LO * centre + 180) % 360 - 180, abs=0.01)
    assert measured == pytest.approx(duty, abs=1e-4)

    # lop and lon swapped: the high half is the other one
    swapped, complement = drive_phase(t, -drive(t, delay_ps * 1e-12, duty), "a")
    assert (swapped - phase) % 360 == pytest.approx(180, abs=0.01)
    assert complement == pytest.approx(1 - duty, abs=1e-4)


def test_phase_errors_known_and_wrapped():
    assert phase_errors([4.0, 131.0, 255.0]) == pytest.approx([-6.0, 1.0, 5.0])
    # the same spacing across the 360 degree wrap, and in the other order of sizes
    assert phase_errors([354.0, 121.0, 245.0]) == pytest.approx([-6.0, 1.0, 5.0])
    assert phase_errors([0.0, 114.0, 246.0]) == pytest.approx([0.0, -6.0, 6.0])


def test_gain_error_rms():
    assert gain_error([1.03, 1.0, 0.97]) == pytest.approx(np.sqrt(2 / 3) * 0.03, rel=1e-9)
    assert gain_error(BASE * np.array([1, 1 + 0.02j, 1])) == pytest.approx(np.sqrt(2) / 3 * 0.02, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_on_resistance(tmp_path, order):
    from measure.headroom import read_table

    write_switches(tmp_path, 700.0, order)
    assert on_resistance(read_table(tmp_path / "switches.txt", 2)) == pytest.approx(700.0, rel=1e-5)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "holds 11 switches"),
    (lambda rows: rows + rows[:1], "repeated"),
    (lambda rows: rows[:1] + ["switch_a2 1.4e-3O\n"] + rows[2:], "unreadable gds"),
    (lambda rows: [row.replace("2e-10", "1.4e-3") for row in rows], "half the switches"),
    (lambda rows: [row.replace("switch_a", "switch_d") for row in rows], "unexpected"),
])
def test_switches_garbled(tmp_path, change, message):
    from measure.headroom import read_table

    path = write_switches(tmp_path, 700.0)
    path.write_text("".join(change(path.read_text().splitlines(keepends=True))))
    with pytest.raises(MeasureError, match=message):
        on_resistance(read_table(path, 2))


def test_one_path_gain_high(tmp_path, printed):
    write_sample(tmp_path, gains=(1.02, 1, 1))
    measure(tmp_path)
    figures = printed()
    assert figures["rejection_db"] == pytest.approx(expected_db(0.02, 3.02), abs=0.01)
    assert figures["gain_error_pct"] == pytest.approx(100 * np.sqrt(2) / 3 * 0.02 / 1.00667, rel=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(0, abs=0.01)
    assert figures["coefficient_3"] == pytest.approx(2 / (3 * np.pi), rel=1e-3)
    assert figures["pin_over_emf_3"] == pytest.approx(0.6429, abs=1e-4)
    assert figures["pin_over_emf_1"] == pytest.approx(0.7423, abs=1e-4)
    assert figures["ron_ohm"] == pytest.approx(1080, rel=1e-5)


def test_trim_search_on_the_sample(tmp_path, printed):
    # path a 2% high with 3% steps of the stepped path alone: the search ends at the lattice's best
    write_sample(tmp_path, gains=(1.02, 1, 1))
    measure(tmp_path)
    figures = printed()
    turns = np.exp(2j * np.pi * np.arange(3) / 3)
    lattice = {}
    for number in range(512):
        codes = np.array([number >> 6, number >> 3 & 7, number & 7])
        gains = np.array([1.02, 1, 1]) * (1 + STEP * (codes - 4))
        lattice[int("".join(map(str, codes)))] = expected_db(abs(np.dot(gains, turns)), gains.sum())
    best = max(lattice, key=lattice.get)
    assert figures["lattice_codes"] == best
    assert figures["lattice_best_db"] == pytest.approx(lattice[best], abs=0.01)
    assert figures["rejection_trim_db"] == pytest.approx(lattice[int(figures["trim_codes"])], abs=0.01)
    assert figures["rejection_trim_db"] > figures["rejection_db"] + 5
    assert figures["trim_failures"] == 0


def test_trim_search_needs_every_code(tmp_path):
    write_sample(tmp_path, gains=(1.02, 1, 1))
    path = tmp_path / "paths.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if " c 6 " not in line))
    with pytest.raises(MeasureError, match="path c at code 6"):
        measure(tmp_path)


def test_trim_search_needs_the_noise(tmp_path):
    write_sample(tmp_path, gains=(1.02, 1, 1))
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(MeasureError, match="noise.txt"):
        measure(tmp_path)


def test_duty_scales_each_harmonic(tmp_path, printed):
    # path a high for 47% from the same rising edge: its centre moves 5.4 degrees early
    write_sample(tmp_path)
    t = solver_steps(2 * PERIOD, 6 * PERIOD)
    write_drives(tmp_path, t=t, shapes=[drive(t, IDEAL[0], 0.47), drive(t, IDEAL[1]), drive(t, IDEAL[2])])
    measure(tmp_path)
    shift = np.radians(-0.03 * 180)
    fundamental = abs(np.sin(0.47 * np.pi) * np.exp(1j * shift) - 1)
    third = abs(-np.sin(3 * 0.47 * np.pi) * np.exp(3j * shift) + 2)
    assert printed()["rejection_db"] == pytest.approx(expected_db(fundamental, third), abs=0.01)


@pytest.mark.parametrize("path", [0, 1, 2])
def test_lo_phase_turns_each_band_by_its_harmonic(tmp_path, printed, path):
    # 30 degrees late on one drive: the fundamental's sum is |e^j30 - 1| and the third's |e^j90 + 2|
    delays = list(IDEAL)
    delays[path] += PERIOD / 12
    write_sample(tmp_path, delays=delays)
    measure(tmp_path)
    figures = printed()
    assert figures["rejection_db"] == pytest.approx(expected_db(2 * np.sin(np.radians(15)), np.sqrt(5)), abs=0.02)
    assert figures["phase_error_deg"] == pytest.approx(np.sqrt((20**2 + 2 * 10**2) / 3), abs=0.01)


@pytest.mark.parametrize("lag, expected", [(1, 2 * np.sin(np.radians(0.5))), (-1, 2 * np.sin(np.radians(1.5)))])
def test_lo_phase_against_gain_phase(tmp_path, printed, lag, expected):
    # path a's gain lags 1 degree at both IFs; a drive 2 degrees late partly makes up for it in the upper sideband
    delays = list(IDEAL)
    delays[0] += lag * 2 / 360 * PERIOD
    turn = np.exp(-1j * np.radians(1))
    write_sample(tmp_path, delays=delays, gains=(turn, 1, 1))
    measure(tmp_path)
    third = abs(np.exp(1j * np.radians(3 * 2 * lag - 1)) + 2)
    # a residual of 0.017 reads 0.002 degree of interpolation error as 0.02 dB
    assert printed()["rejection_db"] == pytest.approx(expected_db(expected, third), abs=0.03)


@pytest.mark.parametrize("late", [1, 2], ids=["b_late", "c_late"])
def test_gain_and_phase_stay_with_their_path(tmp_path, printed, late):
    # path b 3% high, and path b or path c 3 degrees late
    delays = list(IDEAL)
    delays[late] += 3 / 360 * PERIOD
    write_sample(tmp_path, delays=delays, gains=(1, 1.03, 1))
    measure(tmp_path)
    turns = np.radians([0, 120, 240]) + np.radians(3) * (np.arange(3) == late)
    gains = np.array([1, 1.03, 1])
    fundamental = abs(np.sum(gains * np.exp(1j * turns)))
    third = abs(np.sum(gains * np.exp(3j * turns)))
    assert printed()["rejection_db"] == pytest.approx(expected_db(fundamental, third), abs=0.01)


@pytest.mark.parametrize("missing", ["drives.txt", "switches.txt", "switch_g.txt", "paths.txt"])
def test_missing_file(tmp_path, run_main, missing):
    write_sample(tmp_path, gains=(1.02, 1, 1))
    (tmp_path / missing).unlink()
    code, message = run_main(measure, tmp_path)
    assert code == 1 and missing in message


def test_drive_that_stops(tmp_path):
    write_sample(tmp_path, gains=(1.02, 1, 1))
    t = solver_steps(2 * PERIOD, 6 * PERIOD)
    held = np.where(t < 3.6 * PERIOD, drive(t, 0.0), 1.2)
    write_drives(tmp_path, t=t, shapes=[held, drive(t, IDEAL[1]), drive(t, IDEAL[2])])
    with pytest.raises(MeasureError, match="drive a has 1 high halves"):
        measure(tmp_path)


def test_drive_at_the_wrong_frequency(tmp_path):
    t = solver_steps(2 * PERIOD, 6 * PERIOD)
    with pytest.raises(MeasureError, match="does not switch at f_LO"):
        drive_phase(t, drive(t * 0.9, 0.0), "b")


def test_short_transient(tmp_path):
    write_sample(tmp_path, gains=(1.02, 1, 1))
    write_drives(tmp_path, periods=2)
    with pytest.raises(MeasureError, match="LO periods are needed"):
        measure(tmp_path)


def test_garbled_drive_and_path(tmp_path):
    from spicefiles import spoil

    write_sample(tmp_path, gains=(1.02, 1, 1))
    spoil(tmp_path / "drives.txt", 40, "1.0e-9 0.5 nan 0.2")
    with pytest.raises(MeasureError, match="drives.txt"):
        measure(tmp_path)

    write_sample(tmp_path, gains=(1.02, 1, 1))
    path = tmp_path / "paths.txt"
    path.write_text(path.read_text().replace("110 a 4 ", "110 a 4x "))
    with pytest.raises(MeasureError, match="unreadable row"):
        measure(tmp_path)


def test_model_missing(tmp_path, monkeypatch):
    write_sample(tmp_path, gains=(1.02, 1, 1))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="iverilog is not installed"):
        measure(tmp_path)


def test_bench_without_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        bench(tmp_path)


def test_failed_simulation(tmp_path):
    deck = "failing deck\nV1 a 0 dc 1\nR1 a 0 {nowhere}\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="ngspice failed on broken.sp"):
        simulate(tmp_path, "broken.sp", deck)


def test_held_steps_set_state_and_code():
    steps = held_steps().split("ac lin 3 2e+06 3e+06\n")
    # each path at its eight codes, the mid-code once, in three states
    assert len(steps) == 3 * 22 + 1
    # the fourth step: state 101, path a at code 3 (binary 011), its row written after its analysis
    assert "alter vloa dc = $rail\nalter vlob dc = 0\nalter vloc dc = $rail\n" in steps[3]
    assert "alter vta2 dc = 0\nalter vta1 dc = $rail\nalter vta0 dc = $rail\n" in steps[3]
    assert "alter vtb2 dc = $rail\nalter vtb1 dc = 0\nalter vtb0 dc = 0\n" in steps[3]
    assert '"101 a 3 $&g_re $&g_im" >> paths.txt' in steps[4]
    # the last: state 011, path c at code 7
    assert "alter vloa dc = 0\nalter vlob dc = $rail\nalter vloc dc = $rail\n" in steps[-2]
    assert "alter vtc2 dc = $rail\nalter vtc1 dc = $rail\nalter vtc0 dc = $rail\n" in steps[-2]
    assert '"011 c 7 $&g_re $&g_im"' in steps[-1]
    mid = held_steps(()).split("ac lin 3 2e+06 3e+06\n")
    assert len(mid) == 4 and '"110 mid 4 $&g_re $&g_im"' in mid[2]


def test_nodesets_take_node_voltages_only(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text(" vdd  xdut.xcore.if_ap  vdd#branch  xdut.xcore.x27#dbody\n"
                    " 1.2  0.5618438  -2.1e-03  0.25\n")
    assert nodesets(path).splitlines() == [".nodeset v(vdd)=1.2", ".nodeset v(xdut.xcore.if_ap)=0.5618438"]


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    (" vdd  if_p\n 1.2\n", "one row of names"),
    (" vdd  if_p\n 1.2  nan\n", "if_p"),
    (" vdd  if_p\n 1.2  0.5x\n", "if_p"),
    (" vdd#branch\n -2e-3\n", "no node voltage"),
])
def test_nodesets_garbled(tmp_path, text, message):
    path = tmp_path / "operating_point.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        nodesets(path)
