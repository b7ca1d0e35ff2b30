import re

from . import MeasureError, realmodel
from .blocks import CODES, MID_CODE, PATHS

ROOT = realmodel.ROOT
SEARCH = [ROOT / "rtl" / "trim_search.sv", realmodel.FOLDER / "front_end.sv", ROOT / "benches" / "trim_bench.sv"]
RESET = [ROOT / "rtl" / "trim_search.sv", ROOT / "benches" / "trim_reset.sv"]
SEARCH_FIGURES = ("failures", "searches", "pre_worst_db", "trimmed_worst_db", "lattice_worst_db", "gap_worst_db",
                  "measurements_max")
CASE = re.compile(r"case (\d+) pre_db (\S+) trimmed_db (\S+) best_db (\S+) codes ([0-7]{3}) best_codes ([0-7]{3}) "
                  r"allowed_db (\S+) allowed_codes ([0-7]{3}) measurements (\d+) failed (\d+)")


def names():
    """The parameters that the trim testbench reads, in its order."""
    found = []
    for path in PATHS:
        for harmonic in (1, 3):
            found += [f"coefficient_{harmonic}_{path}_re", f"coefficient_{harmonic}_{path}_im"]
    found += ["pin_over_emf_1", "pin_over_emf_3", "noise_device", "noise_source"]
    for path in PATHS:
        found += [f"gain_mid_{path}_re", f"gain_mid_{path}_im"]
    for stepped in PATHS:
        for code in CODES:
            if code != MID_CODE:
                for path in PATHS:
                    found += [f"gain_{stepped}{code}_{path}_re", f"gain_{stepped}{code}_{path}_im"]
    return found


def parameters(values):
    """The testbench's share of a set of model parameters."""
    missing = [name for name in names() if name not in values]
    if missing:
        raise MeasureError(f"the trim search lacks the parameters {', '.join(missing[:4])}")
    return {name: values[name] for name in names()}


def cases(output):
    """Every search's line, as dicts, in the order printed."""
    found = []
    for line in output.splitlines():
        if line.startswith("case "):
            match = CASE.fullmatch(line.strip())
            if not match:
                raise MeasureError(f"unreadable search line: {line.strip()}")
            index, pre, trimmed, best, codes, best_codes, allowed, allowed_codes, measurements, failed = match.groups()
            try:
                found.append({"case": int(index), "pre_db": float(pre), "trimmed_db": float(trimmed),
                              "best_db": float(best), "codes": codes, "best_codes": best_codes,
                              "allowed_db": float(allowed), "allowed_codes": allowed_codes,
                              "measurements": int(measurements), "failed": int(failed)})
            except ValueError:
                raise MeasureError(f"unreadable search line: {line.strip()}") from None
    if [item["case"] for item in found] != list(range(len(found))):
        raise MeasureError("the search lines are not cases 0, 1, 2 and on")
    return found


def search(folder, values, arguments=(), sources=SEARCH):
    """The trim search around the model on these parameters: the figures and every case's line."""
    source = folder / "trim_bench_params.txt"
    realmodel.write_parameters(source, parameters(values))
    output = realmodel.simulate(folder, "trim_bench", sources, [f"+params={source}", *arguments])
    printed = realmodel.figures(output, SEARCH_FIGURES)
    found = cases(output)
    if len(found) != printed["searches"]:
        raise MeasureError(f"{len(found)} search lines for {printed['searches']:.0f} searches")
    if sum(item["failed"] for item in found) != printed["failures"]:
        raise MeasureError("the failures printed are not the sum of the cases' failures")
    misses = [line.strip() for line in output.splitlines() if line.startswith("miss: ")]
    return printed, found, misses


def reset_test(folder, sources=RESET):
    """Unknown output bits after reset, and the clocks watched."""
    output = realmodel.simulate(folder, "trim_reset", sources)
    printed = realmodel.figures(output, ("reset_unknowns", "reset_clocks"))
    return printed["reset_unknowns"], printed["reset_clocks"]
