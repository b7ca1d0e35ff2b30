import numpy as np

from . import MeasureError, _values, _vector

STEEPEST_PHASE_STEP = 90.0


def middlebrook(tv, ti):
    """Return ratio T = (tv ti - 1) / (tv + ti + 2) from the two injections.

    tv is minus the return-side over the forward-side voltage across the
    series source, ti minus the return-side over the forward-side current at
    the injection node. Scalars or arrays of equal shape.
    """
    tv = _values(tv, "tv", allow_complex=True)
    ti = _values(ti, "ti", allow_complex=True)
    if tv.shape != ti.shape:
        raise MeasureError(f"tv and ti differ in shape ({tv.shape} and {ti.shape})")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("tv + ti + 2 is zero")
    ratio = (tv * ti - 1) / denominator
    if not np.all(np.isfinite(ratio)):
        raise MeasureError("loop gain is not finite")
    return ratio[()] if ratio.ndim == 0 else ratio


def phase_margin(freq, T):
    """Phase margin (deg) and its unity-gain frequency (Hz) from a return ratio.

    T must be positive real at low frequency for negative feedback. Where
    |T| crosses 1 more than once, the lowest margin is returned.
    """
    freq = _vector(freq, "freq")
    T = _vector(T, "T", allow_complex=True)
    if freq.shape != T.shape:
        raise MeasureError(f"freq and T differ in length ({freq.size} and {T.size})")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("freq must be positive and increasing")
    if np.any(T == 0):
        raise MeasureError("T is zero at some frequency")
    if abs(T[0]) <= 1:
        raise MeasureError(f"|T| is {abs(T[0]):.3g} at the lowest frequency, not above 1")
    if T[0].real <= 0:
        raise MeasureError("T is not positive at the lowest frequency (positive feedback or a swapped sign)")

    level = np.log(np.abs(T))
    above = level > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise MeasureError("|T| never crosses 1")

    # a coarse sweep makes the unwrapped phase ambiguous
    phase = np.degrees(np.unwrap(np.angle(T)))
    steps = np.abs(np.diff(phase[:crossings[-1] + 2]))
    if np.max(steps) > STEEPEST_PHASE_STEP:
        raise MeasureError(
            f"phase moves {np.max(steps):.0f} deg between two points, the sweep is too coarse")

    log_freq = np.log(freq)
    margins = []
    for k in crossings:
        fraction = level[k] / (level[k] - level[k + 1])
        unity = np.exp(log_freq[k] + fraction * (log_freq[k + 1] - log_freq[k]))
        margin = 180.0 + phase[k] + fraction * (phase[k + 1] - phase[k])
        margins.append((float(margin), float(unity)))
    return min(margins)
