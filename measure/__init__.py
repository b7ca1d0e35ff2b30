import numpy as np


class MeasureError(ValueError):
    """Raised when a figure cannot be measured from the data given."""


def _values(x, name, allow_complex=False):
    try:
        array = np.asarray(x)
        if array.dtype.kind not in "biufc":
            raise TypeError
        array = array.astype(complex if allow_complex or array.dtype.kind == "c" else float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.dtype.kind == "c" and not allow_complex:
        raise MeasureError(f"{name} must be real")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _vector(x, name, allow_complex=False, min_size=2):
    array = _values(x, name, allow_complex)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < min_size:
        raise MeasureError(f"{name} has {array.size} points, at least {min_size} are needed")
    return array


def _scalar(x, name, allow_complex=False):
    array = _values(x, name, allow_complex)
    if array.ndim != 0:
        raise MeasureError(f"{name} must be a single number")
    return array[()]


def _time_axis(t, y, name="y"):
    t = _vector(t, "t")
    y = _vector(y, name)
    if t.shape != y.shape:
        raise MeasureError(f"t and {name} differ in length ({t.size} and {y.size})")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("t is not increasing")
    return t, y


from . import loop, noise, settle, sparam, tones, wrdata  # noqa: E402

__all__ = ["MeasureError", "loop", "noise", "settle", "sparam", "tones", "wrdata"]
