from . import MeasureError, noise, tones, wrdata
from .run import main, report

LO = 1932e6
WANTED = 5798e6
START, STOP = 0.1e-6, 0.62e-6


def measure(folder):
    spectrum = wrdata.read(folder / "noise.dat", ["onoise_spectrum"])
    at = abs(spectrum["frequency"] - 2e6) < 1
    if at.sum() != 1:
        raise MeasureError("noise.dat holds no single point at 2 MHz")
    density = float(spectrum["onoise_spectrum"][at][0]) ** 2

    data = wrdata.read(folder / "gain.dat", ["vif", "vemf"])
    out = tones.fit(data["time"], data["vif"], [WANTED - 3 * LO], START, STOP)
    emf = tones.fit(data["time"], data["vemf"], [WANTED], START, STOP)
    gain = abs(out[WANTED - 3 * LO]) / abs(emf[WANTED])

    report("nf_db", noise.nf_dsb_db(density, gain))
    report("out_noise_nv", 1e9 * density ** 0.5)
    report("gain_emf_db", tones.ratio_db(out[WANTED - 3 * LO], emf[WANTED]))
    print("source: estimate from .noise with the lo held and folded source terms added, schematic netlists")


if __name__ == "__main__":
    main(measure)
