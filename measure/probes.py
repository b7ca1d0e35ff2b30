"""Inner devices of the core found by their connections, so that a bench reaches them on the
schematic and on the extracted netlist alike, where the devices are renumbered and split."""
import re

from . import MeasureError
from .groups import MOS, TRIODE_L_UM, length_um, parse

PATHS = "abc"


def flatten(text, block="core"):
    """[(instance path, kind, nets, length in um)] of every mos in the block, nets named as the
    extraction names them: ports by the port, an inner net n of instance x1 as x1_n."""
    subckts, _ = parse(text)
    ports = {}
    for line in text.lower().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] not in ports:
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if block not in subckts:
        raise MeasureError(f"the netlist defines no subcircuit {block}")

    devices = []

    def walk(master, prefix, nets):
        for name, nodes, inner, params in subckts[master]:
            mapped = [nets.get(node, f"{prefix}{node}" if prefix else node) for node in nodes]
            path = f"{prefix.replace('_', '.')}{name}" if prefix else name
            if inner in MOS:
                devices.append((path, MOS[inner], mapped, length_um(params.get("l"))))
            elif inner in subckts:
                if len(ports[inner]) != len(nodes):
                    raise MeasureError(f"{path} has {len(nodes)} nodes, {inner} has {len(ports[inner])} ports")
                walk(inner, f"{prefix}{name}_", dict(zip(ports[inner], mapped)))

    walk(block, "", {})
    return devices


def find(devices, role):
    """The instance path, inside the core, of one device of a role such as lna_p_a or switch_b."""
    match = re.fullmatch(r"(lna_p|lna_n|mirror|leg|switch|switch_lop|switch_lon)_([abc])", role)
    if not match:
        raise MeasureError(f"no role {role}")
    kind, path = match.groups()

    def wanted(device):
        _, channel, (drain, gate, source, _), length = device
        ends = {drain, source}
        if kind == "lna_p":
            return channel == "p" and gate == f"gp_{path}p" and length < TRIODE_L_UM
        if kind == "lna_n":
            return channel == "n" and gate == f"gn_{path}p" and length < TRIODE_L_UM
        if kind == "mirror":
            return channel == "n" and gate == f"iref_{path}" and f"xl{path}_db" in ends
        if kind == "leg":
            return channel == "n" and gate == f"iref_{path}" and f"xl{path}_d2" in ends
        if kind in ("switch_lop", "switch_lon"):
            return channel == "n" and gate == f"{kind[-3:]}_{path}"
        return channel == "n" and gate in (f"lop_{path}", f"lon_{path}")

    found = sorted((device[0] for device in devices if wanted(device)), key=natural)
    if not found:
        raise MeasureError(f"the core has no device of role {role}")
    return found


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def substitute(deck, devices):
    """Replace each {core:ROLE} in a deck with the first such device's instance path."""
    return re.sub(r"\{core:(\w+)\}", lambda match: find(devices, match.group(1))[0], deck)
