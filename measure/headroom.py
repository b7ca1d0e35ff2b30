import re

import numpy as np

from . import MeasureError
from .run import main, netlists, report

STATES = {"101": (1, -1, 1), "110": (1, 1, -1), "011": (-1, 1, 1)}
CODES = (0, 1, 4, 5, 6, 7)
BLOCKS = ("core", "tia", "bias")
# the metered blocks must add up to the bench's own vdd current; the trim pins' gate leakage is far below this
SUPPLY_TOLERANCE = 1e-3
CONTROL = re.compile(r"(?ms)^\.control$.*?^\.endc$")
SUPPLY_CONTROL = "\n".join(
    [".control", "set num_threads=1", "op", "let supply_v = v(vdd)", 'echo "supply_v $&supply_v" > blocks.txt']
    + [line for block in BLOCKS for line in (f"let {block}_ua = 1e6 * i(v.xdut.vsupply_{block})",
                                             f'echo "{block}_ua $&{block}_ua" >> blocks.txt')]
    + [".endc"])


def decks(deck):
    """The bench's deck, and a copy that reads each block's vdd current at the same operating point.

    The copy's 0 V sources in the blocks' supplies renumber the matrix, which moves the bench's
    own figures in their fifth digit, so it runs apart.
    """
    if len(CONTROL.findall(deck)) != 1:
        raise MeasureError("the headroom deck does not hold one control section")
    return {"headroom.sp": deck, "blocks.sp": CONTROL.sub(lambda _: SUPPLY_CONTROL, deck)}


def read_table(path, columns):
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows or any(len(row) != columns for row in rows):
        raise MeasureError(f"{path.name} does not hold rows of {columns} fields")
    return rows


def path_gains(rows):
    """Each path's gain at each code of path a, from the three held states."""
    seen = {}
    for row in rows:
        state, code, real, imag = row
        try:
            code, gain = int(code), complex(float(real), float(imag))
        except ValueError:
            code = None
        if state not in STATES or code not in CODES:
            raise MeasureError(f"unreadable row: {' '.join(row)}")
        # the deck appends with >>, so a second run into the same folder repeats every row
        if (state, code) in seen:
            raise MeasureError(f"paths.txt holds state {state} at code {code} twice")
        seen[state, code] = gain
    gains = {}
    for code in CODES:
        missing = [state for state in STATES if (state, code) not in seen]
        if missing:
            raise MeasureError(f"code {code} lacks the held states {', '.join(missing)}")
        gains[code] = solve_states({state: seen[state, code] for state in STATES})
    return gains


def solve_states(outputs):
    """The three path gains from the outputs {state: gain} of the three held states.

    In a held state every quad passes the pins to its LNA straight or crossed, so the output is
    the signed sum of the three path gains.
    """
    signs = np.array([STATES[state] for state in STATES], dtype=float)
    return np.linalg.solve(signs, [outputs[state] for state in STATES])


def trim_steps(gains):
    """Step of path a against the mean of b and c, per code step, in % of path a at mid-code."""
    reference = abs(gains[4][0])
    steps = {}
    for low in (0, 4, 6):
        before, after = np.abs(gains[low]), np.abs(gains[low + 1])
        own = 100 * (after[0] - before[0]) / reference
        cross = 100 * np.mean(after[1:] - before[1:]) / reference
        steps[low] = own, cross
    return steps


def read_figures(path, names):
    found = {}
    for name, value in read_table(path, 2):
        if name not in names:
            raise MeasureError(f"{path.name} holds an unknown figure {name}")
        if name in found:
            raise MeasureError(f"{path.name} holds {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable figure {name} {value} in {path.name}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    return found


def supply_split(folder):
    """vdd power (mW) of the LNAs, the TIA and the bias, and of the whole vdd supply."""
    total = read_figures(folder / "supply.txt", ["vdd_ua"])["vdd_ua"]
    found = read_figures(folder / "blocks.txt", ["supply_v"] + [f"{block}_ua" for block in BLOCKS])
    blocks = sum(found[f"{block}_ua"] for block in BLOCKS)
    if abs(blocks - total) > SUPPLY_TOLERANCE * abs(total):
        raise MeasureError(f"the blocks draw {blocks:.6g} uA, the vdd supply of the bench {total:.6g} uA")
    volts = found["supply_v"]
    return {
        "lna_mw": 1e-3 * volts * found["core_ua"],
        "tia_mw": 1e-3 * volts * found["tia_ua"],
        "bias_mw": 1e-3 * volts * found["bias_ua"],
        "vdd_mw": 1e-3 * volts * total,
    }


def measure(folder):
    levels = dict(read_table(folder / "levels.txt", 2))
    for name in ("vx_mv", "ron_ohm"):
        if name not in levels:
            raise MeasureError(f"levels.txt lacks {name}")
        try:
            report(name, float(levels[name]))
        except ValueError:
            raise MeasureError(f"unreadable level {name} {levels[name]}") from None

    margins = read_table(folder / "sat.txt", 2)
    values = {}
    for name, value in margins:
        if name in values:
            raise MeasureError(f"sat.txt holds {name} twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable margin {name} {value}") from None
        report(name, values[name])
    report("sat_min_mv", min(values.values()))

    gains = path_gains(read_table(folder / "paths.txt", 4))
    at_mid = np.abs(gains[4])
    report("path_spread_pct", 100 * (at_mid.max() - at_mid.min()) / at_mid.mean())
    for low, (own, cross) in trim_steps(gains).items():
        report(f"trim_step_{low}_pct", own - cross)
        report(f"trim_own_{low}_pct", own)
        report(f"trim_cross_{low}_pct", cross)

    for name, value in supply_split(folder).items():
        report(name, value)
    print(f"source: operating point and .ac with the lo held, {netlists(folder)}")


if __name__ == "__main__":
    main(measure)
