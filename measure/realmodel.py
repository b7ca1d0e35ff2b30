import re
import subprocess
from pathlib import Path

from . import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "model"


def compile_sources(folder, name, sources):
    """Compile the sources with Icarus into folder/name.vvp."""
    compiled = folder / f"{name}.vvp"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-I", str(FOLDER), "-o", str(compiled), *map(str, sources)],
                               capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MeasureError(f"{error.filename} is not installed") from None
    if built.returncode != 0:
        raise MeasureError(f"iverilog failed: {built.stderr.strip()[:300]}")
    return compiled


def execute(compiled, log, arguments=()):
    """Run a compiled model; the output, also kept in log."""
    try:
        done = subprocess.run(["vvp", "-n", str(compiled), *arguments], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MeasureError(f"{error.filename} is not installed") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or "FATAL" in output:
        raise MeasureError(f"{log.stem} stopped: {output.strip()[-300:]}")
    return done.stdout


def simulate(folder, name, sources, arguments=()):
    """Compile the sources with Icarus and run them; the output, also kept in folder/name.log."""
    return execute(compile_sources(folder, name, sources), folder / f"{name}.log", arguments)


def figures(output, expected):
    """The 'name = number' lines of an output, each once, with every expected name among them."""
    printed = {}
    for line in output.splitlines():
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


def read_parameters(path, names):
    """The named values of a parameter file, as write_parameters writes it; each must be there."""
    if not Path(path).is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] in names:
            try:
                name, value = words
                found[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: unreadable line {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return found


def write_parameters(path, parameters):
    lines = [f"{name} {value:.12g}\n" for name, value in parameters.items()]
    path.write_text(f"# written by measure/{Path(__file__).name}\n" + "".join(lines))


def run(folder, top, parameters, expected, arguments=(), sources=None):
    """Run a top module of the SystemVerilog model in Icarus on the parameters, and return what it prints.

    The sources default to the model's front end and model/TOP.sv."""
    source = folder / f"{top}_params.txt"
    write_parameters(source, parameters)
    if sources is None:
        sources = [FOLDER / "front_end.sv", FOLDER / f"{top}.sv"]
    output = simulate(folder, top, sources, [f"+params={source}", *arguments])
    return figures(output, expected)
