import os

import numpy as np

from . import MeasureError

MIN_ROWS = 2


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _columns(header, path):
    """Group the header into (name, first column, is complex) entries."""
    groups = [(header[0], 0, False)]
    index = 1
    while index < len(header):
        name = header[index]
        pair = index + 1 < len(header) and header[index + 1] == name
        groups.append((name, index, pair))
        index += 2 if pair else 1

    seen = set()
    for name, _, _ in groups:
        if name.lower() in seen:
            raise MeasureError(
                f"{path}: vector {name} appears twice in the header "
                "(was wr_singlescale set?)")
        seen.add(name.lower())
    return groups


def read(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, the scale (time,
    frequency, v-sweep) included. A vector written as a real and an imaginary
    column comes back complex. With names given, only the scale and those
    vectors are returned, keyed as requested and matched without regard to case.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if not header or all(_is_number(token) for token in header):
        raise MeasureError(f"{path}: no header line of vector names (was wr_vecnames set?)")
    if any(_is_number(token) for token in header):
        raise MeasureError(f"{path}: number in the header line")
    groups = _columns(header, path)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasureError(
                f"{path}, line {number}: {len(tokens)} columns, the header names {len(header)}")
        rows.append(tokens)
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} are needed")

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, tokens in enumerate(rows, start=2):
            for token in tokens:
                if not _is_number(token):
                    raise MeasureError(f"{path}, line {number}: {token!r} is not a number") from None
        raise
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(
            f"{path}, line {row + 2}: {header[column]} is {rows[row][column]}")

    vectors = {}
    for name, column, pair in groups:
        if pair:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column].copy()
    if names is None:
        return vectors

    if isinstance(names, str):
        names = [names]
    by_lower = {name.lower(): name for name in vectors}
    scale = header[0]
    chosen = {scale: vectors[scale]}
    for name in names:
        found = name if name in vectors else by_lower.get(str(name).lower())
        if found is None:
            raise MeasureError(f"{path}: no vector {name} (found {', '.join(vectors)})")
        chosen[name] = vectors[found]
    return chosen
