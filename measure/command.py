"""Run a bench deck through signoff's header and netlist, with the core's inner devices found
by their connections, then its measurement. Usage: python3 -m measure.command BENCH."""
import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError, probes

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "circuit" / "polka_triplet.sp"
INCLUDE = re.compile(r"(?m)^\.include\s+\.\./circuit/polka_triplet\.sp\s*$")
# the deck's own supply, which the header's corner replaces as signoff does for a plain deck
SUPPLY = re.compile(r"(?m)^\.param\s+vdd\s*=.*\n")
# a deck that reads i(v.xdut.vsupply_BLOCK) gets a 0 V source in series with that block's vdd pin
METER = re.compile(r"\bv\.xdut\.vsupply_(\w+)", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|undefined parameter|not a valid .* line|transient op finished", re.I | re.M)


def signoff_files():
    """The header and netlist that signoff gives a command bench."""
    found = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).is_file():
            raise MeasureError(f"{key} does not name a file")
        found.append(value)
    return found


def top_level():
    """The top subcircuit with its wire loads, without the leaf includes that signoff supplies."""
    if not TOP.is_file():
        raise MeasureError(f"{TOP} is missing")
    return "\n".join(line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include"))


def metered(top, blocks):
    """The top level with each named block's vdd pin fed through a 0 V source VSUPPLY_BLOCK."""
    if not blocks:
        return top
    lines = []
    for line in top.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    for block in sorted(blocks):
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [f"X{block.upper()}"]]
        if len(found) != 1:
            raise MeasureError(f"the top level has no single instance X{block.upper()} to meter")
        words = lines[found[0]].split()
        if words[1:-1].count("vdd") != 1:
            raise MeasureError(f"X{block.upper()} does not connect vdd exactly once")
        lines[found[0]] = " ".join(f"vdd_{block}" if word == "vdd" else word for word in words)
        ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".ends polka_triplet"]
        if len(ends) != 1:
            raise MeasureError("the top level does not end polka_triplet exactly once")
        lines.insert(ends[0], f"VSUPPLY_{block.upper()} vdd vdd_{block} 0")
    return "\n".join(lines)


def render(deck, header, netlist):
    """A bench deck with signoff's header and netlist in place of the top level's include."""
    if len(INCLUDE.findall(deck)) != 1:
        raise MeasureError("the deck does not include ../circuit/polka_triplet.sp exactly once")
    devices = probes.flatten(Path(netlist).read_text())
    blocks = {block.lower() for block in METER.findall(deck)}
    deck = SUPPLY.sub("", probes.substitute(deck, devices))
    included = f'.include "{header}"\n.include "{netlist}"\n{metered(top_level(), blocks)}'
    return INCLUDE.sub(lambda _: included, deck)


def simulate(folder, name, text):
    path = folder / name
    path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    found = FAILURE.search(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed on {name}: {reason}; see {log}")


def bench(name, folder):
    deck = ROOT / "benches" / f"{name}.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing")
    header, netlist = signoff_files()
    module = importlib.import_module(f"measure.{name}")
    # a module with decks() derives further decks from the bench's own
    texts = module.decks(deck.read_text()) if hasattr(module, "decks") else {f"{name}.sp": deck.read_text()}
    for file, text in texts.items():
        simulate(folder, file, render(text, header, netlist))
    module.measure(folder)


def main():
    try:
        if len(sys.argv) != 2:
            raise MeasureError("usage: python3 -m measure.command BENCH")
        bench(sys.argv[1], run_folder_from_env())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def run_folder_from_env():
    where = os.environ.get("SIGNOFF_DIR")
    if not where or not Path(where).is_dir():
        raise MeasureError("SIGNOFF_DIR does not name the run folder")
    return Path(where)


if __name__ == "__main__":
    main()
