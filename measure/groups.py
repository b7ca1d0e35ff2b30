import re

from . import MeasureError

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
# a channel this long is a triode bias device, not an amplifying one
TRIODE_L_UM = 5.0
GROUPS = ("switch", "lna_p_flicker", "lna_n_flicker", "lna_thermal", "lna_bias", "tia", "other")
UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def logical_lines(text):
    """The netlist's lines with continuations joined, comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits {name: [(instance, nodes, master, params)]} and the top level's instances."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            # ngspice keeps the first of two definitions, so a later one is read and dropped
            current = subckts.setdefault(words[1], []) if words[1] not in subckts else []
        elif words[0] == ".ends":
            current = None
        elif words[0][0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            item = (words[0], plain[:-1], plain[-1], params)
            (top if current is None else current).append(item)
    return subckts, top


def length_um(text):
    match = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)([unmp]?)", text or "")
    if not match:
        raise MeasureError(f"channel length {text!r} is not a length")
    return float(match.group(1)) * UNITS[match.group(2)]


def device(netlist, path):
    """(block, kind, gate net, length in um) of the instance path ['xdut', 'xcore', ...]."""
    subckts, items = netlist
    block = None
    for depth, name in enumerate(path):
        found = [item for item in items if item[0] == name]
        if len(found) != 1:
            raise MeasureError(f"instance {'.'.join(path[:depth + 1])} is in the netlist {len(found)} times")
        _, nodes, master, params = found[0]
        if depth == 1:
            block = master
        if depth == len(path) - 1:
            if master in MOS:
                return block, MOS[master], nodes[1], length_um(params.get("l"))
            return block, master, None, None
        if master not in subckts:
            raise MeasureError(f"{master} of {'.'.join(path[:depth + 1])} is not defined")
        items = subckts[master]
    raise MeasureError("empty instance path")


def group(info):
    """The noise group of a generator, by its block, kind, gate net and length."""
    block, kind, gate, length = info
    if block == "tia":
        return "tia"
    if block != "core" or kind not in ("n", "p"):
        return "other"
    # schematic and extracted nets both keep these stems: lop_a or lop, gp_ap or gp_p
    if gate.startswith(("lop", "lon")):
        return "switch"
    if length >= TRIODE_L_UM:
        return "lna_bias"
    if kind == "p" and gate.startswith("gp") or kind == "n" and gate.startswith("gn"):
        return "lna_amp"
    return "lna_bias"


def read_print(text):
    """{vector: value} from the lines of 'print all' in the noise1 plot."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or not name.startswith("onoise_"):
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name} reads {value!r}") from None
        # ngspice prints a second, zero flicker entry for each mos
        values[name] = values.get(name, 0.0) + number ** 2
    if "onoise_spectrum" not in values:
        raise MeasureError("the noise print holds no onoise_spectrum")
    return values


def shares(values, netlist):
    """Each group's share (%) of the output noise density, from squared generator outputs."""
    total = values["onoise_spectrum"]
    if total <= 0:
        raise MeasureError("the output noise is zero")
    found = dict.fromkeys(GROUPS, 0.0)
    for name, power in values.items():
        # device totals (nsg13_lv_nmos, nr1) and the mos flicker parts; other parts are in the totals
        match = re.fullmatch(r"onoise_n\.(.+)\.(nsg13_lv_[np]mos|nr\d+)(_flicker)?", name)
        if not match:
            continue
        where = group(device(netlist, match.group(1).split(".")))
        flicker = match.group(3) is not None
        if where == "lna_amp":
            kind = device(netlist, match.group(1).split("."))[1]
            if flicker:
                found[f"lna_{kind}_flicker"] += power
            else:
                found["lna_thermal"] += power
        elif not flicker:
            found[where] += power
    # the amplifying devices' totals hold their flicker too
    found["lna_thermal"] -= found["lna_p_flicker"] + found["lna_n_flicker"]
    counted = sum(found.values())
    if abs(counted - total) > 0.02 * total:
        raise MeasureError(f"the generators add up to {100 * counted / total:.1f}% of the output noise")
    return {name: 100 * power / total for name, power in found.items()}
