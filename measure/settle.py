import numpy as np

from . import MeasureError, _scalar, _time_axis, _values


def error_pct(t, y, at, reference):
    """100 |y(at) - reference| / |reference|, y interpolated linearly at time at (s)."""
    t, y = _time_axis(t, y)
    at = float(_scalar(at, "at"))
    reference = float(_scalar(reference, "reference"))
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"time {at:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    if reference == 0:
        raise MeasureError("reference is zero")
    return float(100 * abs(np.interp(at, t, y) - reference) / abs(reference))


def worst(values):
    """The largest of several figures."""
    values = _values(values, "values")
    if values.ndim != 1:
        raise MeasureError("values must be a flat list of figures")
    return float(np.max(values))
