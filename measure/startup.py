import re

from . import MeasureError, settle, wrdata
from .run import main, netlists, report

RAMPS = {"1u": 1e-6, "100u": 100e-6}
BIAS_AFTER, LNA_AFTER = 5e-6, 100e-6
SETTLED_PCT = 2.0
DEVICES = ["na", "pa", "nb", "pb", "nc", "pc"]
# ngspice falls back to these when the operating point fails, and then goes on as if it had not
FAILED_OP = ("Transient op started", "stepping failed", "singular matrix", "Timestep too small")


def reference_current(folder):
    """The bias core's current at the operating point, in uA, from the log; fails on a failed op."""
    log = folder / "startup.log"
    if not log.is_file():
        raise MeasureError("startup.log is missing")
    text = log.read_text(errors="replace")
    for marker in FAILED_OP:
        if marker.lower() in text.lower():
            raise MeasureError(f"the operating point did not converge: startup.log says '{marker}'")
    found = re.findall(r"(?m)^iref_op_ua\s+(\S+)", text)
    if len(found) != 1:
        raise MeasureError("startup.log does not hold iref_op_ua exactly once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"iref_op_ua reads {found[0]!r}") from None


def ramp_errors(path, ramp_end):
    """Bias and worst LNA error (%) after one ramp, and at the end of its record."""
    names = ["vr", "vr_ref"] + [name + end for name in DEVICES for end in ("", "_ref")]
    data = wrdata.read(path, names)
    t = data["time"]

    # against the conducting operating point, so that a core stuck at leakage reads as 100% off
    def error(name, at):
        return settle.error_pct(t, data[name], at, data[name + "_ref"][0])

    bias = error("vr", ramp_end + BIAS_AFTER)
    lna = settle.worst([error(name, ramp_end + LNA_AFTER) for name in DEVICES])
    end = settle.worst([error("vr", t[-1])] + [error(name, t[-1]) for name in DEVICES])
    return bias, lna, end


def measure(folder):
    iref = reference_current(folder)
    found = {ramp: ramp_errors(folder / f"startup_{ramp}.dat", end) for ramp, end in RAMPS.items()}

    report("iref_ua", iref)
    for ramp, (bias, lna, _) in found.items():
        report(f"bias_error_{ramp}_pct", bias)
        report(f"lna_error_{ramp}_pct", lna)
    report("bias_error_pct", max(bias for bias, _, _ in found.values()))
    report("lna_error_pct", max(lna for _, lna, _ in found.values()))
    end = max(end for _, _, end in found.values())
    report("end_error_pct", end)
    started = max(max(bias, lna) for bias, lna, _ in found.values()) <= SETTLED_PCT
    # a run whose start-up errors read settled while the circuit ends away from the reference has
    # a reference that it never reaches, so its pass would be unfounded; a run whose errors already
    # exceed the limit fails its rows on its own figures
    if end > SETTLED_PCT and started:
        raise MeasureError(f"a ramped circuit ends {end:.3g}% away from its conducting operating point")
    if end > SETTLED_PCT:
        print(f"note: a ramped circuit ends {end:.3g}% away from its conducting operating point, "
              "and its start-up errors exceed the limit")
    print(f"source: transients from two supply ramps, {netlists(folder)}")


if __name__ == "__main__":
    main(measure)
