import numpy as np

from . import MeasureError, _scalar, _time_axis

BOLTZMANN = 1.380649e-23
FOLDED_LIMIT = np.pi ** 2 / 8 - 1
MOST_TERMS = 10_000_000


def folded_share(highest=None):
    """Source noise folded from the 9th, 15th, 21st ... harmonics, per unit of the 3rd.

    Sums (3/n)^2 over odd multiples n of 3 from 9 up to the harmonic highest.
    Without highest it gives the limit of the whole series, pi^2/8 - 1.
    """
    if highest is None:
        return float(FOLDED_LIMIT)
    highest = float(_scalar(highest, "highest"))
    if highest < 9:
        raise MeasureError(f"no folded harmonic at or below {highest:g}, the first is 9")
    if (highest - 9) / 6 > MOST_TERMS:
        raise MeasureError(f"harmonic {highest:g} is too high to sum, leave highest out for the limit")
    harmonics = np.arange(9, int(highest) + 1, 6, dtype=float)
    return float(np.sum((3.0 / harmonics[::-1]) ** 2))


def nf_dsb_db(out_noise, gain, r_source=450.0, folded=None, t0=290.0):
    """Double-sideband noise figure (dB) of the third-harmonic mixer.

    out_noise is the output noise density in V^2/Hz of everything but the
    source resistance (square the V/sqrt(Hz) that ngspice prints), gain the
    voltage gain from the differential source EMF to the IF output for one
    sideband tone, r_source in ohm, t0 in kelvin. folded defaults to the
    limit of folded_share.
    """
    out_noise = float(_scalar(out_noise, "out_noise"))
    gain = abs(_scalar(gain, "gain", allow_complex=True))
    r_source = float(_scalar(r_source, "r_source"))
    t0 = float(_scalar(t0, "t0"))
    folded = FOLDED_LIMIT if folded is None else float(_scalar(folded, "folded"))
    if out_noise <= 0:
        raise MeasureError(f"output noise density {out_noise:g} V^2/Hz is not positive")
    if gain == 0:
        raise MeasureError("gain is zero")
    if r_source <= 0 or t0 <= 0:
        raise MeasureError("source resistance and temperature must be positive")
    if folded < 0:
        raise MeasureError(f"folded share {folded:g} is negative")

    source = 2 * gain ** 2 * 4 * BOLTZMANN * t0 * r_source
    return float(10 * np.log10(1 + folded + out_noise / source))


def hold_weight(freq, hold):
    """Power of a random source held for hold seconds at freq, per unit of its density near DC.

    trrandom holds each value for hold, so its density falls as sinc^2(pi f hold).
    """
    freq = float(_scalar(freq, "freq"))
    hold = float(_scalar(hold, "hold"))
    if hold <= 0:
        raise MeasureError(f"hold {hold:g} s is not positive")
    return float(np.sinc(freq * hold) ** 2)


def density_at(t, y, freq, start, length, count):
    """One-sided density (unit^2/Hz) of y at freq: the mean over count Hann-windowed segments of
    the given length, each half a length after the last, from start on.

    Each segment's transform is integrated over the simulator's own time points (trapezoids),
    not over a resampled grid, so that the LO's harmonics cannot alias onto freq.
    """
    t, y = _time_axis(t, y)
    freq, start, length = (float(_scalar(value, name)) for value, name in
                           ((freq, "freq"), (start, "start"), (length, "length")))
    count = int(count)
    if freq <= 0 or length <= 0 or count < 1:
        raise MeasureError("the frequency, the segment length and the count must be positive")
    if freq * length < 2:
        raise MeasureError(f"a segment of {length:g} s is too short to resolve {freq:g} Hz")
    stop = start + length * (count + 1) / 2
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"segments {start:g}..{stop:g} s are not inside the data {t[0]:g}..{t[-1]:g} s")
    found = []
    for index in range(count):
        begin = start + index * length / 2
        inside = (t >= begin) & (t <= begin + length)
        if np.count_nonzero(inside) < 100:
            raise MeasureError(f"the segment at {begin:g} s holds too few points")
        ts, ys = t[inside], y[inside]
        window = 0.5 - 0.5 * np.cos(2 * np.pi * (ts - begin) / length)
        value = window * (ys - np.mean(ys)) * np.exp(-2j * np.pi * freq * ts)
        transform = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(ts))
        # a Hann window holds 3/8 of the segment's length in its square
        found.append(2 * abs(transform) ** 2 / (0.375 * length))
    return float(np.mean(found))
