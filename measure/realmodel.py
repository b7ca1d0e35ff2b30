import re
import subprocess
from pathlib import Path

from . import MeasureError

FOLDER = Path(__file__).resolve().parents[1] / "model"


def run(folder, top, parameters, expected, arguments=()):
    """Run a top module of the SystemVerilog model in Icarus on the parameters, and return what it prints."""
    source = folder / f"{top}_params.txt"
    lines = [f"{name} {value:.12g}\n" for name, value in parameters.items()]
    source.write_text(f"# written by measure/{Path(__file__).name}\n" + "".join(lines))
    compiled, log = folder / f"{top}.vvp", folder / f"{top}.log"
    sources = [FOLDER / "front_end.sv", FOLDER / f"{top}.sv"]
    try:
        built = subprocess.run(["iverilog", "-g2012", "-I", str(FOLDER), "-o", str(compiled), *map(str, sources)],
                               capture_output=True, text=True)
        if built.returncode != 0:
            raise MeasureError(f"iverilog failed: {built.stderr.strip()[:300]}")
        done = subprocess.run(["vvp", "-n", str(compiled), f"+params={source}", *arguments], capture_output=True,
                              text=True)
    except FileNotFoundError as error:
        raise MeasureError(f"{error.filename} is not installed") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasureError(f"the model stopped: {(done.stdout + done.stderr).strip()[-300:]}")
    printed = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            if match[1] in printed:
                raise MeasureError(f"the model printed {match[1]} twice")
            try:
                printed[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"the model printed {match[1]} as {match[2]!r}") from None
    missing = set(expected) - set(printed)
    if missing:
        raise MeasureError(f"the model did not print {', '.join(sorted(missing))}")
    return printed
