import numpy as np

from . import MeasureError, wrdata
from .run import main, netlists, report

SUBCARRIERS = 0.125e6 + 0.3125e6 * np.arange(13)


def spread_db(frequency, gain):
    """Max minus min of the gain in dB over the subcarrier frequencies, and where each lies."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.shape != SUBCARRIERS.shape or not np.allclose(frequency, SUBCARRIERS, rtol=1e-6):
        raise MeasureError("the sweep does not hold exactly the 13 subcarrier frequencies")
    magnitude = np.abs(np.asarray(gain))
    if np.any(magnitude <= 0):
        raise MeasureError("the gain is zero at a subcarrier")
    db = 20 * np.log10(magnitude)
    return db.max() - db.min(), frequency[db.argmax()], frequency[db.argmin()]


def measure(folder):
    data = wrdata.read(folder / "subcarriers.dat", ["gain"])
    spread, high, low = spread_db(data["frequency"], data["gain"])
    report("spread_db", spread)
    report("highest_mhz", high / 1e6)
    report("lowest_mhz", low / 1e6)
    print(f"source: .ac with the lo held, {netlists(folder)}")


if __name__ == "__main__":
    main(measure)
