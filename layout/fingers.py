"""Merge the fingers of each drawn MOS in Magic's flat extraction into one device.

Magic extracts every gate finger as a device of its own, so a 24-finger amplifier reaches the
simulator as 24 PSP instances. Fingers in parallel (same model, length, gate, bulk and the same
two diffusion nets, either way round) become one device with the summed width, the summed finger
count and each net's summed junction area and perimeter. Every other line, the wiring capacitors
among them, is copied unchanged. Usage: python3 layout/fingers.py EXTRACTED MERGED
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", re.I)
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")


class FingerError(ValueError):
    """Raised when the extraction cannot be read."""


def value(text, name):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise FingerError(f"{name}={text} is not a number")
    return float(found[1]) * SCALE[found[2].lower()]


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise FingerError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(fields, name):
    found = {}
    for field in fields:
        key, equals, text = field.partition("=")
        if not equals or not key or not text:
            raise FingerError(f"{name}: unreadable parameter {field!r}")
        key = key.lower()
        if key in found:
            raise FingerError(f"{name}: parameter {key} given twice")
        found[key] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in found:
            raise FingerError(f"{name}: no {key}")
    if "m" in found and value(found["m"], "m") != 1:
        raise FingerError(f"{name}: m={found['m']}, only single devices are merged")
    return found


def merge(text):
    """The merged netlist, and the number of devices before and after."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FingerError("no .subckt in the netlist")
    out, groups, fingers = [], {}, 0
    for line in lines:
        found = MOS.match(line.strip())
        if not found:
            out.append(line)
            continue
        fingers += 1
        name, drain, gate, source, bulk, model, rest = found.groups()
        given = parameters(rest.split(), name)
        others = tuple(sorted((key, text) for key, text in given.items() if key not in SUMMED + ("l",)))
        key = (model.lower(), gate, bulk, frozenset((drain, source)), value(given["l"], "l"), others)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "model": model, "l": given["l"],
                           "others": others, "w": 0.0, "ng": 0, "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["w"] += value(given["w"], "w")
        count = value(given.get("ng", "1"), "ng")
        if count < 1 or count != int(count):
            raise FingerError(f"{name}: ng={given['ng']}")
        group["ng"] += int(count)
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(given[area], area)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(given[perimeter], perimeter)

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        group = groups[item]
        drain, source = group["drain"], group["source"]
        # a dummy with drain and source on one net splits that net's diffusion between them
        share = 2 if drain == source else 1
        ad, pd = group["area"][drain] / share, group["perimeter"][drain] / share
        as_, ps = group["area"][source] / share, group["perimeter"][source] / share
        extra = "".join(f" {key}={text}" for key, text in group["others"])
        merged.append(f"{group['name']} {drain} {item[1]} {source} {item[2]} {group['model']} ad={ad:.6g} pd={pd:.6g} "
                      f"as={as_:.6g} ps={ps:.6g} w={group['w']:.6g} l={group['l']} ng={group['ng']}{extra}")
    return "\n".join(merged) + "\n", fingers, len(groups)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        if not source.is_file():
            raise FingerError(f"{source} is missing")
        text, fingers, devices = merge(source.read_text())
    except FingerError as error:
        raise SystemExit(f"error: {error}")
    if fingers == 0:
        raise SystemExit(f"error: {source} holds no MOS device")
    target.write_text(f"* {devices} devices from {fingers} extracted fingers, written by layout/fingers.py\n" + text)
    print(f"{target}: {devices} devices from {fingers} extracted fingers")


if __name__ == "__main__":
    main()
