import re

from . import MeasureError, groups, noise, tones, wrdata
from .run import main, netlists, report

LO = 1932e6
WANTED = 5798e6
# half a period of the 2 MHz IF, which the fit separates from DC and from the IF nodes' settling;
# from 0.05 us the gain reads within 0.002 dB of a window from 0.15 to 0.4 us at every corner
# (doc/notes/ci-time.md)
START, STOP = 0.05e-6, 0.3e-6
BEATS = 0.5


def measure(folder):
    spectrum = wrdata.read(folder / "noise.dat", ["onoise_spectrum"])
    at = abs(spectrum["frequency"] - 2e6) < 1
    if at.sum() != 1:
        raise MeasureError("noise.dat holds no single point at 2 MHz")
    density = float(spectrum["onoise_spectrum"][at][0]) ** 2

    data = wrdata.read(folder / "gain.dat", ["vif", "vemf"])
    out = tones.fit(data["time"], data["vif"], [WANTED - 3 * LO], START, STOP, beats=BEATS, decay=True)
    emf = tones.fit(data["time"], data["vemf"], [WANTED], START, STOP, beats=BEATS)
    gain = abs(out[WANTED - 3 * LO]) / abs(emf[WANTED])

    report("nf_db", noise.nf_dsb_db(density, gain))
    report("out_noise_nv", 1e9 * density ** 0.5)
    report("gain_emf_db", tones.ratio_db(out[WANTED - 3 * LO], emf[WANTED]))

    # where the noise comes from, by device group, in % of the output density
    for name in ("noise_groups.txt", "cells.spice", "run.sp"):
        if not (folder / name).is_file():
            raise MeasureError(f"{name} is missing")
    printed = (folder / "noise_groups.txt").read_text(errors="replace")
    if not re.search(r"(?m)^frequency = 2\.0+e\+06$", printed):
        raise MeasureError("noise_groups.txt is not at 2 MHz")
    netlist = groups.parse((folder / "cells.spice").read_text() + (folder / "run.sp").read_text())
    for name, share in groups.shares(groups.read_print(printed), netlist).items():
        report(f"share_{name}_pct", share)
    print(f"source: estimate from .noise with the lo held and folded source terms added, {netlists(folder)}")


if __name__ == "__main__":
    main(measure)
