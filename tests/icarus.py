import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def compile_model(folder, top):
    """The model's front end and one top module, compiled by Icarus into folder."""
    compiled = folder / "model.vvp"
    sources = [ROOT / "model" / "front_end.sv", ROOT / "model" / f"{top}.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(compiled), *map(str, sources)],
                   check=True)
    return compiled


def run_model(compiled, text, folder, *arguments):
    """Exit code, the figures printed as 'name = number', and the whole output of one model run."""
    params = folder / "params.txt"
    params.write_text(text)
    done = subprocess.run(["vvp", "-n", str(compiled), f"+params={params}", *arguments], capture_output=True,
                          text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr
