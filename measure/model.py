import resource

import numpy as np

from . import MeasureError, blocks, conversion, ifresponse, noise, realmodel, tones, wrdata
from .blocks import LO, MID_CODE, PATHS, PERIOD, T0, noise_density
from .command import signoff_files, simulate
from .headroom import read_table
from .mismatch import drives, on_resistance
from .run import main, netlists, report

WANTED = 5798e6
# the noise bench's gain fit: half a period of the 2 MHz IF from 0.05 us, with the settling term
CHAIN_STOP = 0.3e-6
START, STOP, BEATS = 0.05e-6, 0.3e-6, 0.5
# code step: the tone's gain in windows of one IF period, against a settling exponential
WINDOW = 0.5e-6
TAUS = np.geomspace(0.2e-6, 100e-6, 400)

FILES = ("operating_point.txt", "drives.txt", "switch_g.txt", "switches.txt", "paths.txt", "if_response.txt",
         "noise.txt", "code_step.txt", "chain.dat", "model_top_params.txt", "model_top.log")
EXPECTED = ("cg_db", "cg_emf_db", "rejection_db", "band_2_db", "band_5_db", "band_9_db", "droop_db", "out_noise_nv")


def path_coefficients(folder, name="drives.txt", period=PERIOD):
    """{path: {harmonic: c}} from the drives through the lone switch's conductance."""
    t, found = drives(folder, name, period)
    volts, siemens = conversion.conductance(folder / "switch_g.txt")
    return {path: conversion.coefficients(t, true, complement, volts, siemens, period)
            for path, (true, complement) in found.items()}


def settling(folder):
    """Time constant of the path gain after path a's code step, and the step in % of the gain before it."""
    data = wrdata.read(folder / "code_step.txt", ["vif", "vpin"])
    t = data["time"]
    if t[-1] < blocks.STEP_STOP * (1 - 1e-6):
        raise MeasureError(f"code_step.txt ends at {t[-1] * 1e6:.2f} us, before {blocks.STEP_STOP * 1e6:.0f} us")
    starts = np.arange(0, blocks.STEP_STOP - WINDOW / 2, WINDOW)
    gains = []
    for start in starts:
        out = tones.fit(t, data["vif"], [blocks.IF_HZ], start, start + WINDOW)[blocks.IF_HZ]
        pin = tones.fit(t, data["vpin"], [blocks.IF_HZ], start, start + WINDOW)[blocks.IF_HZ]
        gains.append(abs(out / pin))
    gains = np.array(gains)
    before = gains[starts + WINDOW <= blocks.STEP_AT].mean()
    if abs(gains[-4:].mean() - before) < 1e-3 * before:
        raise MeasureError("the code step moves the gain by less than 0.1%, too little to time")
    # from the first whole window after the step
    after = starts >= blocks.STEP_AT
    times, values = starts[after] + WINDOW / 2 - blocks.STEP_AT, gains[after]

    def residual(tau):
        design = np.column_stack([np.ones(times.size), np.exp(-times / tau)])
        solution = np.linalg.lstsq(design, values, rcond=None)[0]
        return np.sum((design @ solution - values) ** 2), solution

    residuals = [residual(tau)[0] for tau in TAUS]
    best = int(np.argmin(residuals))
    if best in (0, TAUS.size - 1):
        raise MeasureError(f"the gain after the code step settles outside {TAUS[0] * 1e6:.1f} to {TAUS[-1] * 1e6:.0f} us")
    tau = TAUS[best]
    final, _ = residual(tau)[1]
    step = (final - before) / before
    if tau > times[-1]:
        raise MeasureError(f"the settling ({tau * 1e6:.1f} us) is slower than the record after the step")
    return float(tau), float(100 * step)


def noise_figure_db(density_nv, gain_emf_db):
    """The noise figure that an output density (nV/sqrt(Hz)) and a gain from the EMF (dB) imply, as the
    noise bench's estimate defines it: the source's share in both sidebands is 2 G^2 4kT0 R_S."""
    source = 2 * 4 * noise.BOLTZMANN * T0 * blocks.SOURCE_OHM * 10 ** (gain_emf_db / 10)
    return float(10 * np.log10((1e-9 * density_nv) ** 2 / source))


def chain_gain(folder):
    """Conversion gain (dB) of the single-tone chain from the RF pins, and from the EMF."""
    data = wrdata.read(folder / "chain.dat", ["vif", "vpin", "vemf"])
    t = data["time"]
    intermediate = WANTED - 3 * LO
    out = tones.fit(t, data["vif"], [intermediate], START, STOP, beats=BEATS, decay=True)[intermediate]
    # the pins also carry the lo harmonics and the wanted tone's image
    pin = tones.fit(t, data["vpin"], [WANTED, LO, 2 * LO, 3 * LO, 3 * LO - intermediate], START, STOP, beats=BEATS)
    emf = tones.fit(t, data["vemf"], [WANTED], START, STOP, beats=BEATS)
    return tones.ratio_db(out, pin[WANTED]), tones.ratio_db(out, emf[WANTED])


def coefficient_values(coefficients):
    """The model's coefficient parameters from {path: {harmonic: c}}."""
    values = {}
    for harmonic in conversion.HARMONICS:
        for path in PATHS:
            values[f"coefficient_{harmonic}_{path}_re"] = coefficients[path][harmonic].real
            values[f"coefficient_{harmonic}_{path}_im"] = coefficients[path][harmonic].imag
    return values


def held_parameters(folder, most_fit_error_db=ifresponse.MOST_ERROR_DB):
    """Every parameter but the coefficients, from the benches with the LO held, and the figures met there.

    None of them depends on the LO frequency."""
    ron = on_resistance(read_table(folder / "switches.txt", 2))
    gains = blocks.held_gains(read_table(folder / "paths.txt", 5))
    response = wrdata.read(folder / "if_response.txt", ["g"])
    shape, fit_error = ifresponse.fit(response["frequency"].real, response["g"], most_fit_error_db)
    tau, step = settling(folder)

    values = {}
    for harmonic in conversion.HARMONICS:
        values[f"pin_over_emf_{harmonic}"] = conversion.pin_over_emf(harmonic, ron, blocks.SOURCE_OHM)
    values.update(blocks.gain_values(gains))
    values["if_reference_hz"] = blocks.IF_HZ
    values.update(shape)
    values["settle_s"] = tau
    values["noise_device"] = noise_density(folder)
    values["noise_source"] = blocks.source_density()
    figures = {"ron_ohm": ron, "if_fit_error_db": fit_error, "settle_us": 1e6 * tau, "code_step_pct": step,
               "if_droop_held_db": ifresponse.droop_db(shape)}
    return values, figures


def parameters(folder):
    """The model's parameters from the block benches' files, and a few figures met on the way."""
    coefficients = path_coefficients(folder)
    values = coefficient_values(coefficients)
    held, figures = held_parameters(folder)
    values.update(held)
    return values, figures, coefficients


def measure(folder):
    values, figures, coefficients = parameters(folder)
    printed = realmodel.run(folder, "model_top", values, EXPECTED)
    chain, chain_emf = chain_gain(folder)

    difference = printed["cg_db"] - chain
    report("cg_error_db", abs(difference))
    report("cg_difference_db", difference)
    report("cg_model_db", printed["cg_db"])
    report("cg_chain_db", chain)
    report("cg_emf_difference_db", printed["cg_emf_db"] - chain_emf)
    report("model_rejection_db", printed["rejection_db"])
    report("model_droop_db", printed["droop_db"])
    for harmonic in (2, 5, 9):
        report(f"model_band_{harmonic}_db", printed[f"band_{harmonic}_db"])
    report("model_noise_nv", printed["out_noise_nv"])
    report("model_nf_db", noise_figure_db(printed["out_noise_nv"], printed["cg_emf_db"]))
    # the third-harmonic coefficient against the ideal square wave's 2/(3 pi)
    third = np.array([abs(coefficients[path][3]) for path in PATHS])
    report("coefficient_3", third.mean())
    report("edge_loss_db", 20 * np.log10(third.mean() * 3 * np.pi / 2))
    report("coefficient_1", np.mean([abs(coefficients[path][1]) for path in PATHS]))
    for name, value in figures.items():
        report(name, value)
    print(f"source: block benches and the single-tone chain, {netlists(folder)}, nominal devices")


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def simulate_blocks(folder, chain=True, drives=True):
    """The block benches, with the LO transient at the top channel and the single-tone chain if asked, and
    the CPU seconds of each part."""
    header, netlist = signoff_files()
    for name in FILES:
        (folder / name).unlink(missing_ok=True)
    times = {}

    def run(part, name, title, body, step_code=False, alone=False):
        begun = cpu_seconds()
        title = f"polka-triplet {title}, written by measure/model.py"
        text = blocks.lone_deck(title, header, body) if alone else blocks.deck(title, header, netlist, body, step_code)
        simulate(folder, name, text)
        times[part] = times.get(part, 0.0) + cpu_seconds() - begun

    run("blocks", "operating_point.sp", "operating point", blocks.OP_DECK)
    start = blocks.nodesets(folder / "operating_point.txt")
    if drives:
        run("blocks", "lo_phase.sp", "lo drives", blocks.lo_body(start))
    model, params = blocks.switch_device(netlist)
    run("blocks", "switch.sp", "switch conductance", blocks.fill(
        blocks.SWITCH_DECK, device=f"{model} {params}", model=model, low=blocks.GATE_LOW, high=blocks.GATE_HIGH,
        increment=blocks.GATE_STEP), alone=True)
    extra = blocks.fill(blocks.RESPONSE_STEP, codes=blocks.trim_lines("mid", MID_CODE)) + blocks.NOISE_STEP
    run("paths", "paths.sp", "path gains with the lo held", blocks.fill(
        blocks.PATHS_DECK, switches=blocks.switch_lines(netlist), steps=blocks.held_steps(), extra=extra,
        nodesets=start))
    run("code_step", "code_step.sp", "code step with the lo held", blocks.fill(
        blocks.STEP_DECK, step=f"{blocks.STEP_MAX:.3g}", stop=f"{blocks.STEP_STOP:.6g}", nodesets=start,
        **{"if": f"{blocks.IF_HZ:.6g}"}), step_code=True)
    if chain:
        run("chain", "chain.sp", "single-tone chain", blocks.fill(blocks.CHAIN_DECK, wanted=f"{WANTED:.6g}",
                                                                 stop=f"{CHAIN_STOP:.3g}"))
    return times


def bench(folder):
    """The block benches, the single-tone chain and the model at one corner, each part timed."""
    times = simulate_blocks(folder)
    begun = cpu_seconds()
    measure(folder)
    times["model"] = cpu_seconds() - begun
    for part, seconds in times.items():
        report(f"cpu_{part}_s", seconds)


if __name__ == "__main__":
    main(bench)
