import os
import re

from . import MeasureError, tones, wrdata
from .run import main, netlists, report

LO = 1932e6
WANTED, FLAT, FUNDAMENTAL = 5798e6, 5800.5e6, 1935.25e6
# the IF nodes settle with one time constant of 15 to 22 ns, which the IF fits take in, so the
# window can start at 0.05 us; 0.5 us holds 0.62 beats of the tones 1.25 MHz apart (doc/notes/ci-time.md)
START, STOP = 0.05e-6, 0.55e-6
BEATS = 0.6


def intermediate(rf):
    """The IF of an input at rf: its distance from the nearest LO harmonic that it mixes with."""
    harmonic = 1 if rf < 2.5 * LO else 3
    return abs(rf - harmonic * LO)


LOGGED = ("i_core", "i_lo", "q_lo_a", "q_lo_b", "q_lo_c")


def logged(folder):
    """The supply currents and lo input charges that the deck's measures printed to its log."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError("run.log is missing")
    found = {}
    pattern = r"(?mi)^(" + "|".join(LOGGED) + r")\s*=\s*(\S+)"
    for name, value in re.findall(pattern, log.read_text(errors="replace")):
        name = name.lower()
        if name in found:
            raise MeasureError(f"run.log holds {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name} reads {value!r}") from None
    missing = [name for name in LOGGED if name not in found]
    if missing:
        raise MeasureError(f"run.log lacks the measures {', '.join(missing)}")
    return found


def measure(folder):
    data = wrdata.read(folder / "chain.dat", ["vif", "vpin", "vemf", "vifnode"])
    t = data["time"]

    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_VDD is not set, so the supply voltage is unknown")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD reads {os.environ['SIGNOFF_VDD']!r}") from None
    found = logged(folder)
    core, lo = found["i_core"], found["i_lo"]

    inputs = [WANTED, FLAT, FUNDAMENTAL]
    # the pins also carry the lo harmonics and the images of the wanted tones, so fit them too
    rf_lines = inputs + [LO, 2 * LO, 3 * LO, 3 * LO - 2e6, 3 * LO - 4.5e6]
    if_lines = [intermediate(rf) for rf in inputs]
    pin = tones.fit(t, data["vpin"], rf_lines, START, STOP, beats=BEATS)
    emf = tones.fit(t, data["vemf"], inputs, START, STOP, beats=BEATS)
    # the IF node's LO ripple hides its settling from the search, so it takes the output's
    out, settling = tones.fit_settling(t, data["vif"], if_lines, START, STOP, beats=BEATS)
    node = tones.fit(t, data["vifnode"], if_lines, START, STOP, beats=BEATS, decay=settling)

    wanted, flat, fundamental = (out[intermediate(rf)] for rf in inputs)
    cg = tones.ratio_db(wanted, pin[WANTED])
    report("cg_db", cg)
    report("cg_flat_db", tones.ratio_db(flat, pin[FLAT]))
    report("if_droop_db", cg - tones.ratio_db(flat, pin[FLAT]))
    # referred to the emf, so that the lighter loading of the fundamental mode counts against rejection
    report("rejection_db", tones.ratio_db(wanted, emf[WANTED]) - tones.ratio_db(fundamental, emf[FUNDAMENTAL]))
    report("cg_emf_db", tones.ratio_db(wanted, emf[WANTED]))
    report("pin_over_emf", abs(pin[WANTED]) / abs(emf[WANTED]))
    report("ifnode_over_emf", abs(node[intermediate(WANTED)]) / abs(emf[WANTED]))
    report("ifnode_over_pin", abs(node[intermediate(WANTED)]) / abs(pin[WANTED]))

    # the sources' currents flow into their + node, so a supply that delivers power reads negative.
    # whatever drives the lo inputs pays vdd for every coulomb it delivers, so the lo tree is the
    # buffer supply and the inputs' charge at vdd and f_LO together
    charge = sum(found[f"q_lo_{phase}"] for phase in "abc") / ((STOP - START) * LO)
    lo_buffer = -vdd * lo
    lo_input = charge * vdd * LO
    power = -vdd * core + lo_buffer + lo_input
    report("power_mw", 1e3 * power)
    report("lo_power_mw", 1e3 * (lo_buffer + lo_input))
    report("lo_buffer_mw", 1e3 * lo_buffer)
    report("lo_input_mw", 1e3 * lo_input)
    report("lo_share_pct", 100 * (lo_buffer + lo_input) / power)
    report("lo_charge_fc", 1e15 * charge)
    print(f"source: {netlists(folder)}, nominal devices")


if __name__ == "__main__":
    main(measure)
