import os

from . import MeasureError, sparam, tones, wrdata
from .run import main, netlists, report

START = 0.05e-6
IMAGE_OFFSET = 4e6


def measure(folder):
    setting = os.environ.get("SIGNOFF_RF_MHZ")
    if setting is None:
        raise MeasureError("SIGNOFF_RF_MHZ is not set, so the port frequency is unknown")
    try:
        rf = float(setting) * 1e6
    except ValueError:
        raise MeasureError(f"SIGNOFF_RF_MHZ of {setting!r} is not a number") from None
    data = wrdata.read(folder / "s11.dat", ["vport", "iport"])
    t = data["time"]
    # the image 4 mhz below carries the mixer's own reflection, so it is fitted apart
    lines = [rf, rf - IMAGE_OFFSET]
    volts = tones.fit(t, data["vport"], lines, START, t[-1])
    amps = tones.fit(t, data["iport"], lines, START, t[-1])
    report("s11_db", sparam.s11_db(volts[rf], amps[rf]))
    print(f"source: transient reflection at the 50 ohm port, {netlists(folder)}")


if __name__ == "__main__":
    main(measure)
