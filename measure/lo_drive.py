import numpy as np

from . import MeasureError, _scalar, _time_axis, settle, wrdata
from .run import main, netlists, report

LO = 1932e6
PERIOD = 1 / LO
START, PERIODS = 3 * PERIOD, 4
STOP = START + PERIODS * PERIOD
PHASES = "abc"
DRIVES = [end + phase for phase in PHASES for end in ("lop_", "lon_")]
INPUTS = ["i_in_" + phase for phase in PHASES]
# a complement edge further than this from its true edge is not its partner
PAIRING = PERIOD / 4


def crossings(t, y, level, rising):
    """Times at which y passes level in one direction, interpolated linearly."""
    t, y = _time_axis(t, y)
    level = float(_scalar(level, "level"))
    above = y >= level
    if rising:
        steps = np.flatnonzero(~above[:-1] & above[1:])
    else:
        steps = np.flatnonzero(above[:-1] & ~above[1:])
    y0, y1 = y[steps], y[steps + 1]
    return t[steps] + (level - y0) / (y1 - y0) * (t[steps + 1] - t[steps])


def in_window(times):
    return times[(times >= START) & (times < STOP)]


def edges(t, y, vdd, name):
    """Mid-swing times of every edge, and those and the 10-90% times (s) of the edges in the window.

    Keyed by rising (True) and falling (False).
    """
    found = {}
    for rising in (True, False):
        every = crossings(t, y, vdd / 2, rising)
        middle = in_window(every)
        if middle.size != PERIODS:
            kind = "rising" if rising else "falling"
            raise MeasureError(f"{name}: {middle.size} {kind} edges in {PERIODS} LO periods")
        low = crossings(t, y, 0.1 * vdd, rising)
        high = crossings(t, y, 0.9 * vdd, rising)
        first, last = (low, high) if rising else (high, low)
        spans = []
        for at in middle:
            before, after = first[first <= at], last[last >= at]
            if not before.size or not after.size:
                raise MeasureError(f"{name}: the edge at {at * 1e12:.1f} ps does not span 10 to 90%")
            spans.append(after[0] - before[-1])
        found[rising] = (middle, np.array(spans), every)
    return found


def skew(true, complement, name):
    """Largest time (s) between a true edge and the opposite complement edge nearest to it."""
    gaps = []
    for rising in (True, False):
        partners = complement[not rising][2]
        for at in true[rising][0]:
            gap = partners - at
            nearest = gap[np.argmin(np.abs(gap))]
            if abs(nearest) > PAIRING:
                raise MeasureError(f"{name}: no complement edge within {PAIRING * 1e12:.0f} ps of {at * 1e12:.1f} ps")
            gaps.append(abs(nearest))
    return max(gaps)


def duty(found, name):
    """Mean high time over the period, from each rising edge to the next falling one."""
    rises, falls = found[True][0], found[False][2]
    highs = []
    for at in rises:
        later = falls[falls > at]
        if not later.size:
            raise MeasureError(f"{name}: the data ends before the edge at {at * 1e12:.1f} ps falls")
        highs.append(later[0] - at)
    return float(np.mean(highs) / PERIOD)


def centre_phase(t, true, complement, name):
    """Phase (deg) of the middle of the high half of lop - lon, averaged over the window."""
    difference = true - complement
    rises = in_window(crossings(t, difference, 0.0, True))
    falls = crossings(t, difference, 0.0, False)
    if rises.size != PERIODS:
        raise MeasureError(f"{name}: {rises.size} differential crossings in {PERIODS} LO periods")
    centres = []
    for at in rises:
        later = falls[falls > at]
        if not later.size:
            raise MeasureError(f"{name}: the data ends before the differential drive falls")
        centres.append((at + later[0]) / 2)
    return float(np.degrees(np.angle(np.mean(np.exp(2j * np.pi * np.array(centres) / PERIOD)))))


def phase_errors(phases):
    """Deviation (deg) of each drive from 0, 120 and 240 degrees after a common offset."""
    spacing = np.array(phases) - phases[0] - 120 * np.arange(len(phases))
    spacing = (spacing + 180) % 360 - 180
    return spacing - np.mean(spacing)


def average(t, y):
    """Mean of y over the window, trapezoids on the data's own time points."""
    inside = (t > START) & (t < STOP)
    times = np.concatenate(([START], t[inside], [STOP]))
    values = np.concatenate(([np.interp(START, t, y)], y[inside], [np.interp(STOP, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (STOP - START))


def measure(folder):
    data = wrdata.read(folder / "lo_drive.dat", DRIVES + ["supply", "i_lo"] + INPUTS)
    t = data["time"]
    if t[0] > START or t[-1] < STOP + PERIOD:
        raise MeasureError(f"the data ends at {t[-1] * 1e9:.3f} ns, the window needs {(STOP + PERIOD) * 1e9:.3f} ns")
    vdd = float(np.mean(data["supply"]))
    if vdd <= 0:
        raise MeasureError(f"the supply reads {vdd:g} V")

    found = {name: edges(t, data[name], vdd, name) for name in DRIVES}
    spans, skews, duties, phases = [], [], [], []
    for phase in PHASES:
        true, complement = "lop_" + phase, "lon_" + phase
        spans += [found[name][rising][1] for name in (true, complement) for rising in (True, False)]
        skews.append(skew(found[true], found[complement], true))
        duties += [abs(duty(found[name], name) - 0.5) for name in (true, complement)]
        phases.append(centre_phase(t, data[true], data[complement], true))

    current = average(t, data["i_lo"])
    if current <= 0:
        raise MeasureError(f"the lo supply current reads {current:g} A, it must flow out of the supply")
    # count the charging current only, because the inputs draw no net charge but the lo source pays for every rising edge
    charge = sum(average(t, np.maximum(data[name], 0.0)) for name in INPUTS) * PERIOD

    report("edge_ps", 1e12 * settle.worst(np.concatenate(spans)))
    report("skew_ps", 1e12 * settle.worst(skews))
    report("duty_error_pct", 100 * settle.worst(duties))
    report("phase_error_deg", settle.worst(np.abs(phase_errors(phases))))
    # whatever drives the inputs pays vdd for their charge, so it counts in the lo tree
    report("lo_buffer_mw", 1e3 * vdd * current)
    report("lo_input_mw", 1e3 * vdd * charge / PERIOD)
    report("lo_power_mw", 1e3 * vdd * (current + charge / PERIOD))
    report("lo_charge_fc", 1e15 * charge)
    print(f"source: {netlists(folder)}, nominal devices")


if __name__ == "__main__":
    main(measure)
