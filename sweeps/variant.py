import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/polka_triplet.toml"
FIGURE = re.compile(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)")


def copy(edits):
    """A copy of the project's circuits and benches with text edits {path: [(old, new), ...]}."""
    work = Path(tempfile.mkdtemp(prefix="polka-variant-"))
    for folder in ("circuit", "benches", "measure", "signoff"):
        shutil.copytree(ROOT / folder, work / folder)
    for path, changes in edits.items():
        text = (work / path).read_text()
        for old, new in changes:
            if old not in text:
                raise SystemExit(f"{path}: the text {old!r} is not there to change")
            text = text.replace(old, new)
        (work / path).write_text(text)
    return work


def simulate(work, bench, corner="tt"):
    """The figures that one bench prints at one corner, from signoff sim in the copy."""
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1"],
                          cwd=work, capture_output=True, text=True)
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}:")), "")
    figures = {name: float(value) for name, value in FIGURE.findall(line)}
    if done.returncode or not figures:
        raise SystemExit(f"{bench} at {corner} in {work} gave no figures:\n{done.stdout}\n{done.stderr}")
    return figures


def run_all(jobs, workers):
    """Run (name, edits, bench, corner) jobs side by side; returns {name: figures}."""
    def one(job):
        name, edits, bench, corner = job
        work = copy(edits)
        try:
            return name, simulate(work, bench, corner)
        finally:
            shutil.rmtree(work, ignore_errors=True)

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, jobs))
