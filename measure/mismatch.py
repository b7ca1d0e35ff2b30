import os

import numpy as np

from . import MeasureError, _time_axis, blocks, conversion, realmodel, trim, wrdata
from .blocks import MID_CODE, PATHS, PERIOD, SOURCE_OHM
from .command import signoff_files, simulate
from .headroom import read_table
from .run import main, report

PERIODS = blocks.PERIODS

# the four switches of each quad, read for R_on, by label: the netlist's own names differ between
# the schematic and the extraction, so measure.probes finds them by their gate nets
SWITCHES = [f"switch_{path}{device}" for path in PATHS for device in (1, 2, 3, 4)]

FILES = ("operating_point.txt", "drives.txt", "switch_g.txt", "switches.txt", "paths.txt", "noise.txt",
         "mismatch_top_params.txt", "mismatch_top.log", "trim_bench_params.txt", "trim_bench.log")


def crossings(t, y):
    """Zero crossings of y, each from a cubic through the four points around it, and whether it rises."""
    t, y = _time_axis(t, y)
    negative = y < 0
    steps = np.flatnonzero(negative[:-1] != negative[1:])
    times = []
    for index in steps:
        first = min(max(index - 1, 0), len(t) - 4)
        near = slice(first, first + 4)
        scale = t[index + 1] - t[index]
        x = (t[near] - t[index]) / scale
        roots = np.roots(np.polyfit(x, y[near], 3))
        roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= 0) & (roots.real <= 1)].real
        if roots.size:
            at = roots[np.argmin(np.abs(roots - 0.5))]
        else:
            at = y[index] / (y[index] - y[index + 1])
        times.append(t[index] + at * scale)
    return np.array(times), negative[steps]


def drive_phase(t, y, name, period=PERIOD):
    """Phase (deg at f_LO, a lag is positive) of the middle of the high half of a drive, and its duty."""
    times, rising = crossings(t, y)
    if times.size < 2 or np.any(rising[1:] == rising[:-1]):
        raise MeasureError(f"drive {name} does not alternate between rising and falling crossings")
    if not rising[0]:
        times = times[1:]
    highs = times[: 2 * (times.size // 2)].reshape(-1, 2)
    if len(highs) < PERIODS - 1:
        raise MeasureError(f"drive {name} has {len(highs)} high halves, at least {PERIODS - 1} are needed")
    periods = np.diff(highs[:, 0])
    if np.any(np.abs(periods - period) > 0.02 * period):
        raise MeasureError(f"drive {name} does not switch at f_LO")
    centres = highs.mean(axis=1)
    phase = np.degrees(np.angle(np.mean(np.exp(2j * np.pi * centres / period))))
    duty = np.mean(highs[:, 1] - highs[:, 0]) / period
    return float(phase), float(duty)


def phase_errors(phases):
    """Each drive's error (deg) against 0, 120 and 240 degrees, the common delay taken out."""
    error = np.asarray(phases) - 120 * np.arange(len(phases))
    error = (error - error[0] + 180) % 360 - 180
    return error - error.mean()


def on_resistance(rows):
    """Mean R_on of the switches that conduct in the held state, from every switch's gds."""
    seen = {}
    for name, value in rows:
        if name not in SWITCHES or name in seen:
            raise MeasureError(f"switches.txt: unexpected or repeated switch {name}")
        try:
            seen[name] = float(value)
        except ValueError:
            raise MeasureError(f"switches.txt: unreadable gds {value} of {name}") from None
    if len(seen) != len(SWITCHES):
        raise MeasureError(f"switches.txt holds {len(seen)} switches, not {len(SWITCHES)}")
    gds = np.sort(np.array(list(seen.values())))
    off, on = gds[: len(gds) // 2], gds[len(gds) // 2:]
    if not np.all(np.isfinite(gds)) or on.min() <= 0 or off.max() > 1e-3 * on.min():
        raise MeasureError("switches.txt: the held state does not leave half the switches on and half off")
    return float(np.mean(1 / on))


def gain_error(gains):
    """Rms of the path gains' deviations from their mean, relative to it."""
    gains = np.asarray(gains)
    mean = gains.mean()
    return float(np.sqrt(np.mean(np.abs(gains - mean) ** 2)) / abs(mean))


def measure(folder):
    t, found = drives(folder)
    phases = [drive_phase(t, true - complement, path)[0] for path, (true, complement) in found.items()]
    errors = phase_errors(phases)
    volts, siemens = conversion.conductance(folder / "switch_g.txt")
    coefficients = {path: conversion.coefficients(t, true, complement, volts, siemens, PERIOD, (1, 3))
                    for path, (true, complement) in found.items()}

    ron = on_resistance(read_table(folder / "switches.txt", 2))
    table = blocks.held_gains(read_table(folder / "paths.txt", 5))
    gains = table[PATHS[0], MID_CODE]

    parameters = {}
    for path, gain in zip(PATHS, gains):
        parameters[f"gain_{path}_re"] = gain.real
        parameters[f"gain_{path}_im"] = gain.imag
    for harmonic in (1, 3):
        for path in PATHS:
            parameters[f"coefficient_{harmonic}_{path}_re"] = coefficients[path][harmonic].real
            parameters[f"coefficient_{harmonic}_{path}_im"] = coefficients[path][harmonic].imag
    for harmonic in (1, 3):
        parameters[f"pin_over_emf_{harmonic}"] = conversion.pin_over_emf(harmonic, ron, SOURCE_OHM)
    printed = realmodel.run(folder, "mismatch_top", parameters, ("fundamental_out", "third_out", "rejection_db"))

    report("rejection_db", printed["rejection_db"])
    report("gain_error_pct", 100 * gain_error(gains))
    report("phase_error_deg", np.sqrt(np.mean(errors**2)))
    report("coefficient_3", np.mean([abs(coefficients[path][3]) for path in PATHS]))
    report("pin_over_emf_1", parameters["pin_over_emf_1"])
    report("pin_over_emf_3", parameters["pin_over_emf_3"])
    report("ron_ohm", ron)
    trimmed(folder, parameters, table)
    print("source: lo transient, switch sweep and held-lo .ac on the netlists, combined in the SystemVerilog model")


def trimmed(folder, parameters, table):
    """The trim search on this sample's own parameters, with the gains settled at every reading."""
    values = dict(parameters)
    values.update(blocks.gain_values(table))
    values["noise_device"] = blocks.noise_density(folder)
    values["noise_source"] = blocks.source_density()
    # the sample's own seed draws the detector's noise
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    if not seed.isdigit():
        raise MeasureError(f"SIGNOFF_SEED is {seed!r}, not a whole number")
    _, found, misses = trim.search(folder, values, ["+cases=0", f"+seed={int(seed) % 2**31}"])
    search = found[0]
    for miss in misses:
        print(f"listed {miss}")
    report("rejection_trim_db", search["trimmed_db"])
    report("trim_codes", int(search["codes"]))
    report("lattice_best_db", search["best_db"])
    report("lattice_codes", int(search["best_codes"]))
    report("allowed_best_db", search["allowed_db"])
    report("allowed_codes", int(search["allowed_codes"]))
    report("trim_measurements", search["measurements"])
    report("trim_failures", search["failed"])


def drives(folder, name="drives.txt", period=PERIOD):
    """Time and the (true, complement) gate drives of each quad from the LO transient."""
    names = [f"{side}_{path}" for path in PATHS for side in ("lop", "lon")]
    data = wrdata.read(folder / name, names)
    t = data["time"]
    if t[-1] - t[0] < (PERIODS - 0.01) * period:
        raise MeasureError(f"{name} spans {(t[-1] - t[0]) * 1e12:.0f} ps, {PERIODS} LO periods are needed")
    return t, {path: (data[f"lop_{path}"], data[f"lon_{path}"]) for path in PATHS}


def bench(folder):
    """Simulate one sample at one corner through signoff's header and netlist, then measure it."""
    header, netlist = signoff_files()
    for name in FILES:
        (folder / name).unlink(missing_ok=True)

    def title(what):
        return f"polka-triplet {what}, written by measure/mismatch.py"

    simulate(folder, "operating_point.sp", blocks.deck(title("operating point"), header, netlist, blocks.OP_DECK))
    start = blocks.nodesets(folder / "operating_point.txt")
    simulate(folder, "lo_phase.sp", blocks.deck(title("lo drive phases"), header, netlist, blocks.lo_body(start)))
    model, params = blocks.switch_device(netlist)
    sweep = blocks.fill(blocks.SWITCH_DECK, device=f"{model} {params}", model=model, low=blocks.GATE_LOW,
                        high=blocks.GATE_HIGH, increment=blocks.GATE_STEP)
    simulate(folder, "switch.sp", blocks.lone_deck(title("switch conductance"), header, sweep))
    held = blocks.fill(blocks.PATHS_DECK, switches=blocks.switch_lines(netlist), steps=blocks.held_steps(),
                       extra=blocks.NOISE_STEP, nodesets=start)
    simulate(folder, "paths.sp", blocks.deck(title("path gains at every code with the lo held"), header, netlist, held))
    measure(folder)


if __name__ == "__main__":
    main(bench)
