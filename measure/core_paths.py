import numpy as np

from . import MeasureError
from .headroom import path_gains, read_table
from .run import main, report


def measure(folder):
    gains = np.abs(path_gains(read_table(folder / "paths.txt", 4))[4])
    if gains.min() <= 1e-6 * gains.max():
        raise MeasureError("a path has no gain")
    mean = gains.mean()
    report("gain_spread_pct", 100 * (gains.max() - gains.min()) / mean)
    report("path_gain", mean)
    for path, gain in zip("abc", gains):
        report(f"path_gain_{path}", gain)


if __name__ == "__main__":
    main(measure)
