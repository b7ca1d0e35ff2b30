import numpy as np

from . import MeasureError, _scalar, _values


def s11(v, i, z0=50.0):
    """Reflection coefficient (v - z0 i) / (v + z0 i) from the port phasors.

    i flows into the port. Scalars or arrays of equal shape, z0 in ohm.
    """
    v = _values(v, "v", allow_complex=True)
    i = _values(i, "i", allow_complex=True)
    z0 = float(_scalar(z0, "z0"))
    if v.shape != i.shape:
        raise MeasureError(f"v and i differ in shape ({v.shape} and {i.shape})")
    if z0 <= 0:
        raise MeasureError(f"reference impedance {z0:g} ohm is not positive")
    incident = v + z0 * i
    if np.any(incident == 0):
        raise MeasureError("no incident wave at the port")
    gamma = (v - z0 * i) / incident
    if not np.all(np.isfinite(gamma)):
        raise MeasureError("reflection coefficient is not finite")
    return gamma[()] if gamma.ndim == 0 else gamma


def s11_db(v, i, z0=50.0):
    """|S11| in dB from the port phasors, as in s11."""
    gamma = np.abs(s11(v, i, z0))
    if np.any(gamma == 0):
        raise MeasureError("port is matched exactly, S11 has no value in dB")
    level = 20 * np.log10(gamma)
    return float(level) if np.ndim(level) == 0 else level
