import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/polka_triplet.toml"
FIGURE = re.compile(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)")


def copy(edits):
    """A copy of the project's circuits and benches with text edits {path: [(old, new), ...]}."""
    work = Path(tempfile.mkdtemp(prefix="polka-variant-"))
    for folder in ("circuit", "benches", "measure", "signoff", "model", "tests", "layout"):
        shutil.copytree(ROOT / folder, work / folder)
    # the main configuration names the drawn core
    for built in ("layout/core.gds", "extracted/core_merged.spice"):
        (work / "build" / built).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "build" / built, work / "build" / built)
    for path, changes in edits.items():
        text = (work / path).read_text()
        for old, new in changes:
            if old not in text:
                raise SystemExit(f"{path}: the text {old!r} is not there to change")
            text = text.replace(old, new)
        (work / path).write_text(text)
    return work


def simulate(work, bench, corner="tt", schematic=True):
    """The figures that one bench prints at one corner, from signoff sim in the copy."""
    # a variant that edits the schematics simulates them in place of the drawn core
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1"] + (["--schematic"] if schematic else [])
    done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    # signoff sim exits non-zero when a row is missed, which is a result here, not a failure
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}:")), "")
    figures = {name: float(value) for name, value in FIGURE.findall(line)}
    if not figures:
        raise SystemExit(f"{bench} at {corner} in {work} gave no figures:\n{done.stdout}\n{done.stderr}")
    return figures


def run_all(jobs, workers, schematic=True):
    """Run (name, edits, bench, corner) jobs side by side; returns {name: figures}.

    Each result is printed as it comes. A job that fails is reported with its reason, and the
    whole call then fails after the other jobs have finished.
    """
    def one(job):
        name, edits, bench, corner = job
        work = copy(edits)
        try:
            return name, simulate(work, bench, corner, schematic)
        finally:
            shutil.rmtree(work, ignore_errors=True)

    results, failures = {}, []
    with ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(one, job): job[0] for job in jobs}
        for future in as_completed(futures):
            try:
                name, figures = future.result()
            except SystemExit as error:
                failures.append(f"{futures[future]}: {error}")
                print(f"failed: {futures[future]}", file=sys.stderr, flush=True)
                continue
            results[name] = figures
            print(f"done: {name} {figures}", file=sys.stderr, flush=True)
    if failures:
        raise SystemExit("\n".join(failures))
    return results
