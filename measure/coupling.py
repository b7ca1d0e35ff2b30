import re
import sys
from pathlib import Path

from . import MeasureError
from .groups import logical_lines

PATHS = ("a", "b", "c")
PAIRS = (("a", "b"), ("b", "c"), ("c", "a"))
COMMON = {"0", "rf_p", "rf_n", "sum_p", "sum_n", "srv_p", "srv_n", "vdd", "vss"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*")
# the core's nets of one path, and those that the flat extraction names after the path's instances
OWN = [re.compile(pattern) for pattern in (r"(?:if|gn|gp)_([abc])[pn]", r"iref_([abc])", r"trim_([abc])\d",
                                           r"lo[pn]_([abc])", r"x[lq]([abc])_.+", r"xc[np]([abc])_[pn]_.+")]


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MeasureError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def path_of(net):
    """'a', 'b' or 'c' for a path's net, 'common' for a shared one, None for one that cannot be told."""
    if net in COMMON:
        return "common"
    for pattern in OWN:
        match = pattern.fullmatch(net)
        if match:
            return match.group(1)
    return None


def capacitors(text):
    """{(net, net): farads} with each pair sorted, so that both orders of a capacitor's nodes add up."""
    found = {}
    for line in logical_lines(text):
        if not line.startswith("c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise MeasureError(f"capacitor line {line!r} is short")
        first, second = words[1], words[2]
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        found[key] = found.get(key, 0.0) + value(words[3])
    if not found:
        raise MeasureError("the netlist holds no capacitor")
    return found


def couplings(found):
    """Totals and largest net pair for each group pair, and the total of every net that has no group."""
    groups = {}
    unknown = {}
    for (first, second), farads in found.items():
        owners = [path_of(first), path_of(second)]
        for net, owner in zip((first, second), owners):
            if owner is None:
                unknown[net] = unknown.get(net, 0.0) + farads
        if None in owners:
            continue
        key = tuple(sorted(owners))
        total, largest = groups.get(key, (0.0, (0.0, None)))
        groups[key] = (total + farads, max(largest, (farads, (first, second)), key=lambda item: item[0]))
    return groups, unknown


def table(groups, unknown):
    rows = [f"{x}-{y}" for x, y in PAIRS] + list(PATHS) + [f"{path}-common" for path in PATHS]
    keys = [tuple(sorted(pair)) for pair in PAIRS] + [(path, path) for path in PATHS] + \
           [tuple(sorted((path, "common"))) for path in PATHS]
    lines = ["| paths | capacitance (fF) | largest net pair | its capacitance (fF) |", "|---|---|---|---|"]
    for row, key in zip(rows, keys):
        total, (largest, nets) = groups.get(key, (0.0, (0.0, None)))
        pair = " to ".join(nets) if nets else "none"
        lines.append(f"| {row} | {total * 1e15:.2f} | {pair} | {largest * 1e15:.2f} |")
    if unknown:
        lines.append("")
        lines.append("Nets not assigned to a path, with every capacitor that touches them: " +
                     ", ".join(f"{net} ({farads * 1e15:.2f} fF)" for net, farads in sorted(unknown.items())) + ".")
    return "\n".join(lines)


def measure(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"extraction {path} is missing")
    return table(*couplings(capacitors(path.read_text(errors="replace"))))


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.coupling EXTRACTED_SPICE", file=sys.stderr)
        return 2
    try:
        print(measure(arguments[0]))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
