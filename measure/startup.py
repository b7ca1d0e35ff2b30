from . import MeasureError, settle, wrdata
from .run import main, report

RAMP_END = 1e-6
BIAS_AT, LNA_AT = RAMP_END + 5e-6, RAMP_END + 100e-6
SETTLED_PCT = 2.0
DEVICES = ["na", "pa", "nb", "pb", "nc", "pc"]


def measure(folder):
    names = ["vr", "vr_ref"] + [name + end for name in DEVICES for end in ("", "_ref")]
    data = wrdata.read(folder / "startup.dat", names)
    t = data["time"]

    # against the conducting operating point, so that a core stuck at leakage reads as 100% off
    def error(name, at):
        return settle.error_pct(t, data[name], at, data[name + "_ref"][0])

    bias = error("vr", BIAS_AT)
    lna = settle.worst([error(name, LNA_AT) for name in DEVICES])
    bias_end = error("vr", t[-1])
    lna_end = settle.worst([error(name, t[-1]) for name in DEVICES])
    report("bias_error_pct", bias)
    report("lna_error_pct", lna)
    report("bias_end_error_pct", bias_end)
    report("lna_end_error_pct", lna_end)
    if max(bias_end, lna_end) > SETTLED_PCT:
        raise MeasureError(f"the ramped circuit ends {max(bias_end, lna_end):.3g}% away from its conducting operating point")
    print("source: transient from a supply ramp, schematic netlists")


if __name__ == "__main__":
    main(measure)
