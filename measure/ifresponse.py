import numpy as np

from . import MeasureError, _vector

# the low section holds the coupling capacitors' zero at DC, the self-bias zero and the servo's
# pole pair, the high one the TIA pole and the next; they lie two decades apart, so each is fitted
# on its own side with the other divided out
LOW_TOP, HIGH_BOTTOM = 1e6, 2.5e5
LOW_SCALE, HIGH_SCALE = 2e4, 1e7
ROUNDS, ITERATIONS = 4, 20
# band that the fit must hold, and how closely
BAND = (1e5, 5e6)
MOST_ERROR_DB = 0.1
# the model's parameters of the response, with the IF at which it is 1
NAMES = ("if_reference_hz", "if_zero_hz", "if_low_hz", "if_low_q", "if_high_hz", "if_high_q")


def response(f, parameters):
    """H(f) = s (s + w_z) / (s^2 + s w_l / Q_l + w_l^2) / (1 + s / (w_h Q_h) + s^2 / w_h^2), s = j 2 pi f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    zero, low, low_q, high, high_q = (2 * np.pi * parameters["if_zero_hz"], 2 * np.pi * parameters["if_low_hz"],
                                      parameters["if_low_q"], 2 * np.pi * parameters["if_high_hz"],
                                      parameters["if_high_q"])
    return s * (s + zero) / (s**2 + s * low / low_q + low**2) / (1 + s / (high * high_q) + (s / high) ** 2)


def _weighted(design, target, weights):
    design = design * weights[:, None]
    target = target * weights
    stacked = np.vstack([design.real, design.imag])
    return np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]


def _high(s, h):
    """K / (1 + d1 s + d2 s^2) by Sanathanan-Koerner iteration: (K_re, K_im, d1, d2)."""
    weights = np.ones(s.size)
    for _ in range(ITERATIONS):
        design = np.column_stack([np.ones(s.size), 1j * np.ones(s.size), -h * s, -h * s**2])
        solution = _weighted(design, h, weights)
        weights = 1 / np.abs(1 + solution[2] * s + solution[3] * s**2)
    return solution


def _low(s, h):
    """(s^2 + n1 s) / (s^2 + a s + b): (n1, a, b)."""
    weights = np.ones(s.size)
    for _ in range(ITERATIONS):
        design = np.column_stack([s, -h * s, -h])
        solution = _weighted(design, h * s**2 - s**2, weights)
        weights = 1 / np.abs(s**2 + solution[1] * s + solution[2])
    return solution


def fit(f, h, most_error_db=MOST_ERROR_DB):
    """The five parameters of response() from a held-LO .ac of the path gain, and its worst error (dB) in the band."""
    f = _vector(f, "frequency")
    h = _vector(h, "gain", allow_complex=True).astype(complex)
    if f.shape != h.shape:
        raise MeasureError("the frequencies and the gains differ in length")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("the frequencies do not rise from above 0 Hz")
    low, high = f <= LOW_TOP, f >= HIGH_BOTTOM
    if low.sum() < 6 or high.sum() < 6 or f[0] > BAND[0] / 10 or f[-1] < BAND[1] * 2:
        raise MeasureError(f"the sweep {f[0]:g} to {f[-1]:g} Hz does not cover both sections")
    if np.any(h == 0):
        raise MeasureError("the gain is zero at some frequency")

    low_model = np.ones(f.size, complex)
    for _ in range(ROUNDS):
        s = 1j * f / HIGH_SCALE
        scale_re, scale_im, d1, d2 = _high(s[high], h[high] / low_model[high])
        high_model = (scale_re + 1j * scale_im) / (1 + d1 * s + d2 * s**2)
        s = 1j * f / LOW_SCALE
        n1, a, b = _low(s[low], h[low] / high_model[low])
        low_model = (s**2 + n1 * s) / (s**2 + a * s + b)
    if not (d1 > 0 and d2 > 0 and a > 0 and b > 0):
        raise MeasureError("the IF response does not fit two stable sections")
    parameters = {
        "if_zero_hz": n1 * LOW_SCALE,
        "if_low_hz": np.sqrt(b) * LOW_SCALE,
        "if_low_q": np.sqrt(b) / a,
        "if_high_hz": HIGH_SCALE / np.sqrt(d2),
        "if_high_q": np.sqrt(d2) / d1,
    }
    parameters = {name: float(value) for name, value in parameters.items()}

    inside = (f >= BAND[0]) & (f <= BAND[1])
    if inside.sum() < 3:
        raise MeasureError(f"the sweep holds {inside.sum()} points between {BAND[0]:g} and {BAND[1]:g} Hz")
    model = response(f[inside], parameters)
    # the fitted gain's scale is free, so compare shapes
    ratio = model / h[inside]
    ratio = ratio / np.exp(np.mean(np.log(ratio)))
    worst = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
    if worst > most_error_db:
        raise MeasureError(f"the fitted IF response is {worst:.2f} dB from the .ac between "
                           f"{BAND[0]:g} and {BAND[1]:g} Hz")
    return parameters, worst


def droop_db(parameters, low=2e6, high=4.5e6):
    """Gain at low over gain at high, in dB."""
    return float(20 * np.log10(abs(response(low, parameters)) / abs(response(high, parameters))))
