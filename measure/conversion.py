import numpy as np

from . import MeasureError, _time_axis, _vector, wrdata

HARMONICS = (1, 2, 3, 5, 9)
# N-path loading constant of each band's mode: the three paths' IF voltages carry the band's
# phase pattern exp(j n phi_k), so the other two paths sum to 2 v_k where n is a multiple of 3 and
# to -v_k elsewhere, which gives 1 + 3 - 1 + 2/3 = 1 + 8/3 and 1 + 3 - 1 - 1/3 = 1 + 5/3
LOADING = {harmonic: 8 / 3 if harmonic % 3 == 0 else 5 / 3 for harmonic in HARMONICS}
# fine grid of a period for the coefficient integral
GRID_PER_PERIOD = 4096
# a tenth of the square wave's 2/pi
LEAST_FUNDAMENTAL = 0.2 / np.pi


def pin_over_emf(harmonic, ron, source_ohm=450.0):
    """Pin over EMF of the source in one harmonic's mode, from the N-path formula."""
    if harmonic not in LOADING:
        raise MeasureError(f"no loading constant for harmonic {harmonic}")
    if not ron > 0:
        raise MeasureError(f"R_on of {ron:g} ohm is not positive")
    return 1 / (1 + LOADING[harmonic] * source_ohm / (2 * ron))


def conductance(path):
    """Gate voltage and channel conductance of the lone switch, from its DC sweep."""
    data = wrdata.read(path, ["g"])
    if "v-sweep" not in data or np.iscomplexobj(data["g"]):
        raise MeasureError(f"{path.name} is not a sweep of the gate voltage")
    volts, siemens = _vector(data["v-sweep"], "gate voltage"), data["g"]
    if np.any(np.diff(volts) <= 0):
        raise MeasureError(f"{path.name}: the gate voltage does not rise")
    if np.any(siemens < -1e-9 * siemens.max()) or not siemens[-1] > 0:
        raise MeasureError(f"{path.name}: the switch conductance is negative or zero")
    if np.any(np.diff(siemens) < -1e-6 * siemens.max()):
        raise MeasureError(f"{path.name}: the switch conductance falls as its gate rises")
    return volts, np.clip(siemens, 0, None)


def coefficients(t, true, complement, volts, siemens, period, harmonics=HARMONICS):
    """Conversion coefficient of one quad for each harmonic, from its two gate drives.

    c_n = <(g(v_true) - g(v_complement)) exp(-j n 2 pi t / period)> / <g(v_true) + g(v_complement)>
    over the whole periods of the record, with g the switch conductance against its gate
    voltage. An ideal 50% square wave gives 2/(n pi) in magnitude at odd n and 0 at even n.
    """
    t, true = _time_axis(t, true, "true drive")
    _, complement = _time_axis(t, complement, "complement drive")
    volts, siemens = _vector(volts, "gate voltage"), _vector(siemens, "conductance")
    periods = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if periods < 1:
        raise MeasureError(f"the drives span {(t[-1] - t[0]) / period:.2f} LO periods, at least one is needed")
    low, high = min(true.min(), complement.min()), max(true.max(), complement.max())
    if low < volts[0] or high > volts[-1]:
        raise MeasureError(f"the drives swing {low:.3f} to {high:.3f} V, outside the sweep "
                           f"{volts[0]:.3f} to {volts[-1]:.3f} V")
    grid = t[0] + period * np.arange(periods * GRID_PER_PERIOD) / GRID_PER_PERIOD
    on = np.interp(cubic(grid, t, true), volts, siemens)
    off = np.interp(cubic(grid, t, complement), volts, siemens)
    total = np.mean(on + off)
    if not total > 0:
        raise MeasureError("neither switch pair conducts")
    found = {}
    for harmonic in {1, *harmonics}:
        turn = np.exp(-2j * np.pi * harmonic * grid / period)
        found[harmonic] = complex(np.mean((on - off) * turn) / total)
    if abs(found[1]) < LEAST_FUNDAMENTAL:
        raise MeasureError(f"the drives do not switch the quad: fundamental coefficient {abs(found[1]):.3g}")
    return {harmonic: found[harmonic] for harmonic in harmonics}



def cubic(x, t, y):
    """y at x from the cubic through the four simulator points around each x.

    A straight line between points 5 ps apart moves a drive's crossing by up to 0.05 ps, 0.1
    degree at the third harmonic; the cubic keeps it under 0.002 ps.
    """
    if t.size < 4:
        raise MeasureError("too few points to interpolate a drive")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the drive's time points are not strictly increasing")
    first = np.clip(np.searchsorted(t, x, "right") - 2, 0, t.size - 4)
    points = first[:, None] + np.arange(4)
    nodes, values = t[points], y[points]
    found = np.zeros(x.size)
    for j in range(4):
        weight = np.ones(x.size)
        for m in range(4):
            if m != j:
                weight *= (x - nodes[:, m]) / (nodes[:, j] - nodes[:, m])
        found += weight * values[:, j]
    return found
