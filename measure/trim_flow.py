"""Place and route the trim search with the kit's OpenROAD flow, then read its slacks and its
detailed-route violations. Usage: python3 -m measure.trim_flow [FOLDER], or from signoff."""
import math
import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

from . import MeasureError
from .run import main, report

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "trim_search" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_search"
CORNERS = ("slow", "fast")
THREADS = 2

SECTION = re.compile(r"^finish (\S+) report_checks -path_delay (max|min)\s*$", re.M)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.M)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value


def corner_slacks(text):
    """{(corner, 'max' or 'min'): worst slack in ns} from the per-corner report of the final stage."""
    headers = list(SECTION.finditer(text))
    if not headers:
        raise MeasureError("the corner report has no report_checks section")
    found = {}
    for header, following in zip(headers, headers[1:] + [None]):
        key = (header.group(1), header.group(2))
        if key in found:
            raise MeasureError(f"the corner report has two sections for {key[0]} {key[1]}")
        body = text[header.end():following.start() if following else len(text)]
        values = [number(match.group(1), f"{key[0]} {key[1]} slack") for match in SLACK.finditer(body)]
        # each full path names its arrival twice and ends in one slack, so a cut report breaks the count
        if not values or body.count("data arrival time") != 2 * len(values):
            raise MeasureError(f"the {key[0]} {key[1]} section of the corner report holds no complete path")
        found[key] = min(values)
    return found


def worst_slack(text, side):
    slacks = corner_slacks(text)
    missing = [corner for corner in CORNERS if (corner, side) not in slacks]
    if missing:
        raise MeasureError(f"the corner report has no {side} paths at {', '.join(missing)}")
    return min(slacks[(corner, side)] for corner in CORNERS)


def route_violations(text):
    """Violations after the last detailed-route iteration, from the route stage's log."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise MeasureError("the route log has no violation count")
    if not ROUTED.search(text):
        raise MeasureError("the route log does not reach the end of detailed routing")
    value = number(counts[-1], "route violations")
    if value < 0 or value != int(value):
        raise MeasureError(f"route violations read as {counts[-1]}")
    return int(value)


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(work):
    """The three figures from a finished flow under WORK_HOME."""
    corners = read(work / "reports" / PLATFORM / DESIGN / "base" / "6_finish_corners.rpt")
    route = read(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log")
    return {
        "setup_slack_ns": worst_slack(corners, "max"),
        "hold_slack_ns": worst_slack(corners, "min"),
        "route_violations": route_violations(route),
    }


def tools():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not name the OpenROAD flow")
    found = {}
    for tool in ("make", "yosys", "openroad", "klayout"):
        found[tool] = shutil.which(tool)
        if not found[tool]:
            raise MeasureError(f"{tool} is not installed on this machine")
    return Path(home), found


def flow(work):
    """One whole run of the flow in WORK, from synthesis to the final report."""
    home, found = tools()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = [
        found["make"], "-f", str(home / "Makefile"),
        f"FLOW_HOME={home}",
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        f"OPENROAD_EXE={found['openroad']}",
        f"YOSYS_EXE={found['yosys']}",
        "finish",
    ]
    log = work / "flow.log"
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # make runs in WORK, so that what the tools write into their working folder stays there
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise MeasureError(f"the flow stopped with exit code {done.returncode}; see {log}")
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU, {THREADS} threads, in {work}")


def measure(folder):
    work = Path(folder).resolve() / "orfs"
    flow(work)
    for name, value in figures(work).items():
        report(name, value)


if __name__ == "__main__":
    main(measure)
