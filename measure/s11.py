import os

from . import MeasureError, sparam, tones, wrdata
from .run import main, netlists, report

# the port settles within a few nanoseconds. The 0.05 us window holds 0.2 beats of the tone and
# its image, which the fit separates: on the extracted core it reads within 0.03 dB of the 0.1 us
# window at all twelve points, and within 0.01 dB where the reflection is largest (doc/notes/ci-time.md)
START, STOP = 0.015e-6, 0.065e-6
BEATS = 0.2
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
    volts = tones.fit(t, data["vport"], lines, START, STOP, beats=BEATS)
    amps = tones.fit(t, data["iport"], lines, START, STOP, beats=BEATS)
    report("s11_db", sparam.s11_db(volts[rf], amps[rf]))
    print(f"source: transient reflection at the 50 ohm port, {netlists(folder)}")


if __name__ == "__main__":
    main(measure)
