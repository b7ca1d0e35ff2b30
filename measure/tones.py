import numpy as np

from . import MeasureError, _scalar, _time_axis, _vector

POINTS_PER_PERIOD = 20
COARSEST_DATA_STEP = 1 / 8
MOST_GRID_POINTS = 1_000_000
WORST_CONDITION = 10.0
# time constants tried for the settling term, up to a quarter of the window
DECAY_SHORTEST = 2e-9
DECAY_STEPS = 48
# a settling term that takes less than this share of the residual is left out
NO_SETTLING = 0.01


def fit(t, y, freqs, start, stop, step=None, beats=1.0, decay=False):
    """Fit y = c0 + sum Re(A_k exp(j 2 pi f_k t)) over start..stop (s).

    With decay, a settling term c exp(-(t - start) / tau) joins the fit. decay=True takes the tau
    of least residual from a logarithmic set between 2 ns and a quarter of the window. A best tau
    at the top of that set is settling slower than the window can tell from the tones, and is
    refused, unless the term takes under 1% of the residual, when it is left out. A number is
    the tau itself, and None leaves the term out.

    The window must hold at least beats periods of the difference between the two closest
    tones (DC counting as a tone). One period separates them with no help from the fit; a
    caller that gives fewer relies on the least-squares fit, whose condition is checked.

    Returns {f_k: A_k}, the complex peak amplitude with its phase referred
    to t = 0. By default the fit uses the data's own time points, each
    weighted by the time it stands for. With a step, y is first interpolated
    onto a uniform grid of that step, at most 1/20 of the highest tone's period.
    """
    return _fit(t, y, freqs, start, stop, step, beats, decay)[0]


def fit_settling(t, y, freqs, start, stop, step=None, beats=1.0):
    """fit(..., decay=True), with the time constant (s) of its settling term, or None."""
    return _fit(t, y, freqs, start, stop, step, beats, True)


def _fit(t, y, freqs, start, stop, step, beats, decay):
    t, y = _time_axis(t, y)
    freqs = _vector(freqs, "freqs", min_size=1)
    start = float(_scalar(start, "start"))
    stop = float(_scalar(stop, "stop"))
    if np.any(freqs <= 0):
        raise MeasureError("tone frequencies must be positive")
    if stop <= start:
        raise MeasureError(f"window {start:g}..{stop:g} s is empty")
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"window {start:g}..{stop:g} s is not inside the data {t[0]:g}..{t[-1]:g} s")
    start, stop = max(start, t[0]), min(stop, t[-1])
    span = stop - start

    # resolution, the constant term counting as a tone at 0 Hz
    ladder = np.sort(np.concatenate(([0.0], freqs)))
    closest = np.min(np.diff(ladder))
    beats = float(_scalar(beats, "beats"))
    if not 0 < beats <= 1:
        raise MeasureError(f"beats of {beats:g} is not in (0, 1]")
    if closest * span < beats * (1 - 1e-9):
        raise MeasureError(
            f"tones {closest:g} Hz apart (or from DC) cannot be told apart in {span:g} s, "
            f"{beats / span:g} Hz is the least")

    highest = float(np.max(freqs))
    inside = (t >= start) & (t <= stop)
    unknowns = 1 + 2 * freqs.size
    if np.count_nonzero(inside) < unknowns:
        raise MeasureError(f"{np.count_nonzero(inside)} data points in the window, too few")
    # linear interpolation of a coarse record biases the amplitude, so refuse it
    first = max(np.searchsorted(t, start, "right") - 1, 0)
    last = min(np.searchsorted(t, stop, "left"), t.size - 1)
    widest = float(np.max(np.diff(t[first:last + 1])))
    if widest * highest > COARSEST_DATA_STEP:
        raise MeasureError(
            f"data step up to {widest:g} s is too coarse for {highest:g} Hz "
            f"(at most {COARSEST_DATA_STEP / highest:g} s)")

    finest = 1.0 / (POINTS_PER_PERIOD * highest)
    if step is None:
        # the simulator's own points are exact, so fit them where they lie, each weighted by the
        # time it stands for; interpolating between them reads a 5.8 ghz tone several % low
        grid = t[inside]
        samples = y[inside]
        edges = np.concatenate(([grid[0]], (grid[1:] + grid[:-1]) / 2, [grid[-1]]))
        weights = np.sqrt(np.diff(edges))
        if np.any(weights <= 0):
            raise MeasureError("the time points in the window are not strictly increasing")
    else:
        step = float(_scalar(step, "step"))
        if step <= 0 or step > finest * (1 + 1e-9):
            raise MeasureError(
                f"step {step:g} s must be positive and at most {finest:g} s for {highest:g} Hz")
        count = int(np.floor(span / step + 1e-9)) + 1
        if count > MOST_GRID_POINTS + 1:
            raise MeasureError(f"step {step:g} s gives {count} points, at most {MOST_GRID_POINTS}")
        grid = start + step * np.arange(count)
        samples = np.interp(grid, t, y)
        weights = np.ones(count)
    count = grid.size
    if count < 2 * unknowns:
        raise MeasureError(f"{count} points in the window, too few for {unknowns} unknowns")

    # normalised least squares
    phase = 2 * np.pi * np.outer(grid, freqs)
    design = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)]) * weights[:, None]
    target = samples * weights
    tau = None
    if decay is True:
        taus = np.geomspace(DECAY_SHORTEST, span / 4, DECAY_STEPS)
        if taus[-1] <= DECAY_SHORTEST:
            raise MeasureError(f"window of {span:g} s is too short for a settling term")

        def residual(tau):
            trial = np.column_stack([design, np.exp(-(grid - start) / tau) * weights])
            coefficients = np.linalg.lstsq(trial, target, rcond=None)[0]
            return np.sum((trial @ coefficients - target) ** 2)

        residuals = [residual(tau) for tau in taus]
        best = int(np.argmin(residuals))
        if best < taus.size - 1:
            # then finer between the neighbours of the best
            finer = np.geomspace(taus[max(best - 1, 0)], taus[best + 1], DECAY_STEPS)
            tau = float(finer[int(np.argmin([residual(tau) for tau in finer]))])
        else:
            plain = np.sum((design @ np.linalg.lstsq(design, target, rcond=None)[0] - target) ** 2)
            if residuals[best] < (1 - NO_SETTLING) * plain:
                raise MeasureError(f"the settling is slower than {taus[-1]:g} s, a quarter of the window")
    elif decay is not False and decay is not None:
        tau = float(_scalar(decay, "decay"))
        if not tau > 0:
            raise MeasureError(f"settling time constant of {tau:g} s is not positive")
    if tau is not None:
        design = np.column_stack([design, np.exp(-(grid - start) / tau) * weights])
        unknowns += 1
    norms = np.linalg.norm(design, axis=0)
    solution, _, rank, singular = np.linalg.lstsq(design / norms, target, rcond=None)
    if rank < unknowns or singular[0] > WORST_CONDITION * singular[-1]:
        raise MeasureError("tone fit is ill-conditioned")
    solution = solution / norms
    cosine = solution[1:1 + freqs.size]
    sine = solution[1 + freqs.size:1 + 2 * freqs.size]
    return {float(f): complex(a, -b) for f, a, b in zip(freqs, cosine, sine)}, tau


def ratio_db(a, b):
    """20 log10(|a| / |b|) in dB."""
    a = _scalar(a, "a", allow_complex=True)
    b = _scalar(b, "b", allow_complex=True)
    if a == 0 or b == 0:
        raise MeasureError("ratio of a zero amplitude has no value in dB")
    return float(20 * np.log10(abs(a) / abs(b)))
