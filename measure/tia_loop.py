import numpy as np

from . import MeasureError, loop, wrdata
from .run import main, netlists, report


def return_ratio(folder, name, injected):
    """Loop gain from the voltage-injection and current-injection runs of one loop break."""
    voltage = wrdata.read(folder / f"loop_{name}v.dat", ["vfwd", "vret"])
    current = wrdata.read(folder / f"loop_{name}i.dat", ["iret"])
    freq = voltage["frequency"]
    if len(freq) != len(current["frequency"]) or not np.allclose(freq, current["frequency"]):
        raise MeasureError(f"the two {name} runs were not swept alike")
    tv = -voltage["vret"] / voltage["vfwd"]
    ti = current["iret"] / (injected - current["iret"])
    return freq, loop.middlebrook(tv, ti)


def measure(folder):
    for name, label, injected in (("d", "", 0.5), ("c", "cm_", 1.0), ("s", "servo_", 0.5)):
        freq, ratio = return_ratio(folder, name, injected)
        margin, unity = loop.phase_margin(freq, ratio)
        report(f"{label}pm_deg", margin)
        report(f"{label}unity_mhz", unity / 1e6)
        report(f"{label}dc_loop_db", 20 * np.log10(abs(ratio[0])))
    print(f"source: .ac return ratios by double injection, {netlists(folder)}; the servo is held for the tia loops")


if __name__ == "__main__":
    main(measure)
