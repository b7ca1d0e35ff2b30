"""An 802.11ba packet through the real-number model with its noise, with and without a blocker at the LO.

Writes doc/packet.md and doc/packet.csv, and keeps every run's files in build/records/packet. Run with
`make packet`, or python3 -m sweeps.packet INPUTS.
"""
import json
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import MeasureError, ifresponse, noise, realmodel
from measure.blocks import SOURCE_OHM, T0
from measure.ifresponse import response
from measure.model import noise_figure_db

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "records" / "packet"
SOURCES = [realmodel.FOLDER / "front_end.sv", realmodel.FOLDER / "packet_top.sv"]
EXPECTED = ("cg_emf_db", "fundamental_emf_db", "rejection_db", "out_noise_nv", "samples", "period_ns")

# mc-ook at 62.5 kb/s: 13 subcarriers about the channel centre, four 4 us symbols a bit
SUBCARRIERS = 13
SPACING = 312.5e3
CENTRE = 2e6
SYMBOL = 4e-6
PERIOD = 10e-9
MANCHESTER = {0: (1, 0, 1, 0), 1: (0, 1, 0, 1)}
BITS = 64
BIT_SEED, VALUE_SEED = 802, 11

LEVELS = np.arange(-90.0, -54.9, 2.5)
BLOCKER_IF = 2e6
CHANNEL = 4e6
# the filter's transient after a symbol edge
SKIP = 0.5e-6
REQUIRED_SNR_DB = 12.0
REFERENCE_SENSITIVITY_DBM, REFERENCE_NF_DB = -83.0, 14.0
# the noise-free record's level, any will do
QUIET_LEVEL = -60.0
CORNER_KEYS = {"params", "codes", "sample", "channel_mhz"}


def watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def dbm(power):
    return 10 * math.log10(power / 1e-3)


def bit_sequence(count=BITS, seed=BIT_SEED):
    return np.random.default_rng(seed).integers(0, 2, count)


def symbols(bits):
    """On (1) and off (0) of every symbol."""
    return np.array([MANCHESTER[int(bit)] for bit in bits]).ravel()


def samples_per_symbol(period=PERIOD):
    count = round(SYMBOL / period)
    if count < 2 or abs(count * period - SYMBOL) > 1e-6 * SYMBOL:
        raise MeasureError(f"a sample period of {period:g} s does not divide the {SYMBOL * 1e6:g} us symbol")
    return count


def wanted(level_dbm, pattern, period=PERIOD, seed=VALUE_SEED):
    """Time and the EMF's complex envelope about 3 f_LO (V): every on-symbol carries seeded BPSK values
    on the 13 subcarriers, and its mean available power from the 450 ohm source is the level."""
    count = samples_per_symbol(period)
    t = np.arange(pattern.size * count) * period
    offsets = CENTRE + SPACING * (np.arange(SUBCARRIERS) - SUBCARRIERS // 2)
    # e_rms^2 = 4 R P, shared by the subcarriers, each of amplitude a with a^2 / 2 of it
    amplitude = math.sqrt(8 * SOURCE_OHM * watts(level_dbm) / SUBCARRIERS)
    within = t[:count]
    tones = np.exp(2j * np.pi * offsets[None, :] * within[:, None])
    values = np.random.default_rng(seed).choice([-1.0, 1.0], size=(pattern.size, SUBCARRIERS))
    envelope = np.zeros(t.size, complex)
    for index in np.flatnonzero(pattern):
        envelope[index * count:(index + 1) * count] = amplitude * (tones * values[index]).sum(axis=1)
    return t, envelope


def blocker(t, level_dbm):
    """A CW tone at f_LO + 2 MHz, as the EMF's complex envelope about f_LO."""
    return math.sqrt(8 * SOURCE_OHM * watts(level_dbm)) * np.exp(2j * np.pi * BLOCKER_IF * t)


def on_power_dbm(envelope, pattern, period=PERIOD):
    """Mean available power of the on-symbols."""
    on = np.repeat(pattern, samples_per_symbol(period)) == 1
    return dbm(np.mean(np.abs(envelope[on]) ** 2) / 2 / (4 * SOURCE_OHM))


def write_stimulus(path, t, third, first):
    columns = np.column_stack([t, third.real, third.imag, first.real, first.imag])
    np.savetxt(path, columns, fmt=["%.9e", "%.6e", "%.6e", "%.6e", "%.6e"],
               header="written by sweeps/packet.py\ntime wanted_re wanted_im blocker_re blocker_im")


def read_record(path, samples):
    try:
        values = np.loadtxt(path, skiprows=1, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if values.ndim != 1 or values.size != samples or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds {values.size} readable samples, not {samples}")
    return values


def band_limited(y, period=PERIOD):
    spectrum = np.fft.rfft(y)
    spectrum[np.fft.rfftfreq(y.size, period) > CHANNEL] = 0
    return np.fft.irfft(spectrum, y.size)


def snr_db(y, pattern, period=PERIOD, limit=True):
    """(P_on - P_off) / P_off of the record in the channel, each symbol without its first 0.5 us."""
    count = samples_per_symbol(period)
    if y.size != pattern.size * count:
        raise MeasureError(f"the record holds {y.size} samples, the packet {pattern.size * count}")
    if limit:
        y = band_limited(y, period)
    power = (y.reshape(pattern.size, count)[:, round(SKIP / period):] ** 2).mean(axis=1)
    on, off = power[pattern == 1].mean(), power[pattern == 0].mean()
    if not on > off > 0:
        raise MeasureError(f"the on-symbols' power {on:.4g} does not stand above the off-symbols' {off:.4g}")
    return 10 * math.log10((on - off) / off)


def crossing(levels, snrs, required=REQUIRED_SNR_DB):
    """The level at which the SNR first rises through the required SNR, interpolated in dB."""
    for index in range(1, len(levels)):
        if snrs[index - 1] < required <= snrs[index]:
            share = (required - snrs[index - 1]) / (snrs[index] - snrs[index - 1])
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    raise MeasureError(f"the SNR does not rise through {required:g} dB between {levels[0]:g} and "
                       f"{levels[-1]:g} dBm")


def noise_floor_dbm(nf_db):
    """Input-referred noise in the channel: kT0 B F, and the image band's as much again."""
    return dbm(noise.BOLTZMANN * T0 * CHANNEL) + nf_db + 10 * math.log10(2)


def analytic_snr_db(level_dbm, nf_db, converted_dbm=None):
    """SNR from the noise figure, with a blocker converted to that input level if one is given."""
    floor = watts(noise_floor_dbm(nf_db))
    if converted_dbm is not None:
        floor += watts(converted_dbm)
    return level_dbm - dbm(floor)


def channel_shape_db(parameters):
    """Mean power gain of the IF response over the 13 subcarriers against the reference IF."""
    offsets = CENTRE + SPACING * (np.arange(SUBCARRIERS) - SUBCARRIERS // 2)
    gains = np.abs(response(offsets, parameters) / response(parameters["if_reference_hz"], parameters)) ** 2
    return float(10 * np.log10(gains.mean()))


def read_inputs(path):
    try:
        inputs = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read the inputs {path}: {error}") from None
    if not isinstance(inputs, dict) or not isinstance(inputs.get("run"), str) or not inputs["run"].strip():
        raise SystemExit(f"{path} must give the run as a string")
    corners = inputs.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise SystemExit(f"{path} must give the corners")
    for corner, entry in corners.items():
        if not isinstance(entry, dict) or set(entry) != CORNER_KEYS:
            raise SystemExit(f"{path}: corner {corner} must give exactly {', '.join(sorted(CORNER_KEYS))}")
        codes = entry["codes"]
        if not (isinstance(codes, str) and len(codes) == 3 and all(code in "01234567" for code in codes)):
            raise SystemExit(f"{path}: the codes of {corner} are not three digits 0 to 7")
        if entry["sample"] is not None and not isinstance(entry["sample"], int):
            raise SystemExit(f"{path}: the sample of {corner} is neither a number nor null")
        if not isinstance(entry["channel_mhz"], (int, float)):
            raise SystemExit(f"{path}: the channel of {corner} is not a number")
        params = Path(entry["params"])
        params = params if params.is_absolute() else ROOT / params
        if not params.is_file():
            raise SystemExit(f"{path}: the parameter file of {corner}, {params}, is missing")
        entry["params"] = params
    return inputs


class Packet:
    """Runs of packet_top in one folder, each on its own stimulus and seed."""

    def __init__(self, folder, pattern):
        self.folder = folder
        self.pattern = pattern
        self.compiled = realmodel.compile_sources(folder, "packet_top", SOURCES)

    def run(self, corner, name, params, codes, seed, level_dbm, blocker_dbm=None):
        """The printed figures and the record's SNR in the channel (and without the band limit)."""
        folder = self.folder / corner
        t, third = wanted(level_dbm, self.pattern)
        first = np.zeros(t.size) if blocker_dbm is None else blocker(t, blocker_dbm)
        stimulus, record = folder / f"{name}_stimulus.txt", folder / f"{name}_record.txt"
        write_stimulus(stimulus, t, third, first)
        output = realmodel.execute(self.compiled, folder / f"{name}.log", [
            f"+params={params}", f"+codes={codes}", f"+stimulus={stimulus}", f"+record={record}", f"+seed={seed}"])
        printed = realmodel.figures(output, EXPECTED)
        if printed["samples"] != t.size or abs(printed["period_ns"] - 1e9 * PERIOD) > 1e-6:
            raise MeasureError(f"{name} at {corner}: packet_top read {printed['samples']:.0f} samples at "
                               f"{printed['period_ns']:g} ns, the stimulus has {t.size} at {1e9 * PERIOD:g} ns")
        y = read_record(record, t.size)
        return printed, snr_db(y, self.pattern), snr_db(y, self.pattern, limit=False)


def sweep(packet, corners, workers=2):
    """Every corner without the blocker, then with it at the level that the trimmed rejection allows."""
    results = {corner: {"clear": {}, "blocked": {}} for corner in corners}
    numbers = {corner: index for index, corner in enumerate(corners)}

    def clear(job):
        corner, index = job
        entry = corners[corner]
        printed, snr, _ = packet.run(corner, f"clear_{LEVELS[index]:+.1f}", entry["params"], entry["codes"],
                                     1000 * (numbers[corner] + 1) + index, LEVELS[index])
        return corner, index, printed, snr

    def blocked(job):
        corner, index = job
        entry = corners[corner]
        printed, snr, _ = packet.run(corner, f"blocker_{LEVELS[index]:+.1f}", entry["params"], entry["codes"],
                                     1000 * (numbers[corner] + 1) + 100 + index, LEVELS[index],
                                     results[corner]["blocker_dbm"])
        return corner, index, printed, snr

    def quiet(corner):
        entry = corners[corner]
        lines = []
        for line in entry["params"].read_text().splitlines():
            name = line.split()[:1]
            lines.append(f"{name[0]} 0" if name in (["noise_device"], ["noise_source"]) else line)
        silent = packet.folder / corner / "quiet_params.txt"
        silent.write_text("\n".join(lines) + "\n")
        _, limited, whole = packet.run(corner, "quiet", silent, entry["codes"], 1, QUIET_LEVEL)
        return corner, limited, whole

    jobs = [(corner, index) for corner in corners for index in range(LEVELS.size)]
    with ThreadPoolExecutor(workers) as pool:
        for corner, index, printed, snr in pool.map(clear, jobs):
            results[corner]["clear"][index] = snr
            results[corner]["figures"] = printed
        for corner, limited, whole in pool.map(quiet, corners):
            results[corner]["ceiling_db"], results[corner]["ceiling_whole_db"] = limited, whole

        for corner in corners:
            result = results[corner]
            result["sensitivity_dbm"] = crossing(LEVELS, [result["clear"][index] for index in range(LEVELS.size)])
            result["blocker_dbm"] = result["sensitivity_dbm"] - REQUIRED_SNR_DB + result["figures"]["rejection_db"]
        for corner, index, printed, snr in pool.map(blocked, jobs):
            results[corner]["blocked"][index] = snr
    for corner in corners:
        result = results[corner]
        result["blocked_sensitivity_dbm"] = crossing(LEVELS, [result["blocked"][index] for index in range(LEVELS.size)])
    return results


def nf_of(figures):
    return noise_figure_db(figures["out_noise_nv"], figures["cg_emf_db"])


def expected_snr_db(analytic_db, shape_db, ceiling_db):
    """The analytic SNR with the IF response over the subcarriers and the noise-free record's leak added."""
    return -10 * math.log10(10 ** (-(analytic_db + shape_db) / 10) + 10 ** (-ceiling_db / 10))


def summarise(results, corners):
    """Per corner: noise figure, IF response over the subcarriers, analytic and expected SNRs."""
    for corner, entry in corners.items():
        result = results[corner]
        result["nf_db"] = nf = nf_of(result["figures"])
        result["shape_db"] = shape = channel_shape_db(realmodel.read_parameters(entry["params"], ifresponse.NAMES))
        result["explained_dbm"] = noise_floor_dbm(nf) + REQUIRED_SNR_DB
        converted = result["blocker_dbm"] - result["figures"]["rejection_db"]
        result["table"] = []
        for index, level in enumerate(LEVELS):
            clear_analytic, blocked_analytic = analytic_snr_db(level, nf), analytic_snr_db(level, nf, converted)
            result["table"].append((level, result["clear"][index], clear_analytic,
                                    expected_snr_db(clear_analytic, shape, result["ceiling_db"]),
                                    result["blocked"][index], blocked_analytic,
                                    expected_snr_db(blocked_analytic, shape, result["ceiling_db"])))
        # the leak's cost at sensitivity, as the expected SNR sees it
        at = analytic_snr_db(result["sensitivity_dbm"], nf)
        result["leak_cost_db"] = at + shape - expected_snr_db(at, shape, result["ceiling_db"])
        # below 0 dB the difference P_on - P_off is small against either, and a record scatters widely
        result["worst_clear_db"] = max(abs(row[1] - row[3]) for row in result["table"] if row[3] >= 0)
        result["worst_blocked_db"] = max(abs(row[4] - row[6]) for row in result["table"] if row[6] >= 0)


def write(results, inputs, command):
    """doc/packet.md and doc/packet.csv."""
    corners, run = inputs["corners"], inputs["run"]
    source = f"model, parameters from the block benches of {run}"
    rows = [
        f"Generated by sweeps/packet.py (`{command}`).",
        "",
        "# Packet record",
        "",
        "An 802.11ba wake-up packet at 62.5 kb/s is passed through the real-number model (model/packet_top.sv)",
        "with the model's own noise, and the output SNR is read off the record against the input level. The",
        f"packet carries {BITS} random bits (seed {BIT_SEED}), each in four 4 us MC-OOK symbols with the 1/4-rate",
        "Manchester code of the data field (section II of the Wi-Fi-integrated reference). Bit 0 is sent as on,",
        "off, on, off and bit 1 as off, on, off, on. Every on-symbol carries seeded random BPSK values",
        f"(seed {VALUE_SEED}) on 13 subcarriers {SPACING / 1e3:g} kHz apart about the channel centre, at 0.125 to",
        "3.875 MHz IF. About the channel centre each symbol is one 3.2 us period of its subcarriers after a",
        "0.8 us cyclic prefix. The",
        f"samples are {PERIOD * 1e9:g} ns apart. The input level is the mean available power of the 450 ohm source",
        "during on-symbols, shared equally by the subcarriers.",
        "",
        "The model converts the wanted signal through band 3 and the blocker through band 1 at the trim codes",
        "given, runs their sum through the fitted IF response as two biquads (bilinear transform prewarped at",
        "2 MHz, normalised to 1 there) and adds white noise of the model's output density. Every run draws its",
        "noise from a seed of its own. The record is limited to the channel (0 to 4 MHz) by FFT, and its SNR is",
        "(P_on - P_off) / P_off, where P_on and P_off are the mean powers of the on- and off-symbols, each",
        f"symbol without its first {SKIP * 1e6:g} us. The sensitivity is the level at which the SNR reaches",
        f"{REQUIRED_SNR_DB:g} dB, interpolated between the levels of the sweep. {REQUIRED_SNR_DB:g} dB is the minimum required SNR",
        "for a bit error rate of 1e-3 that the third-harmonic reference takes in section III-C.",
        "",
        "The blocker is a CW tone at f_LO + 2 MHz, which band 1 converts into the middle of the channel. It is",
        f"placed at the sensitivity without it, less {REQUIRED_SNR_DB:g} dB, plus the rejection R of band 3 over band 1",
        "from the EMF at the trim codes. The converted blocker then equals the noise in the channel at the",
        "sensitivity, so it costs 3 dB of sensitivity, the desensitisation that the Wi-Fi-integrated reference",
        "uses in section IV.",
        "",
        "The analytic SNR is the level over 2 kT0 B F with B = 4 MHz and F the double-sideband noise figure that",
        "the model's output density and gain from the EMF imply, as the noise bench defines it. The factor 2 is",
        "the image band's noise, because the channel lies in the upper sideband only. With the blocker, the",
        "converted blocker power is added to the noise. The expected SNR adds to the analytic one the IF",
        "response's mean gain over the subcarriers and the leak of the noise-free record (see below).",
        "",
        "## Inputs",
        "",
        f"Source of every figure in this table: {source}.",
        "",
        "| corner | trim codes | mismatch sample | channel (MHz) | gain from the EMF (dB) | rejection R (dB) | "
        "output noise (nV/sqrt(Hz)) | noise figure (dB) | IF response over the subcarriers (dB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, entry in corners.items():
        result = results[corner]
        figures = result["figures"]
        sample = "nominal devices" if entry["sample"] is None else str(entry["sample"])
        rows.append(f"| {corner} | {entry['codes']} | {sample} | {entry['channel_mhz']:g} | {figures['cg_emf_db']:.2f} | "
                    f"{figures['rejection_db']:.1f} | {figures['out_noise_nv']:.0f} | {result['nf_db']:.2f} | "
                    f"{result['shape_db']:+.2f} |")
    rows += ["", "The last column is the mean power gain of the IF response at the 13 subcarriers against its gain",
             "at 2 MHz."]

    rows += ["", "## Sensitivity", "",
             f"Levels in dBm. Source: {source}.", "",
             "| corner | sensitivity | blocker | sensitivity with the blocker | desensitisation (dB) | "
             "level from the noise figure | sensitivity over that level (dB) |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        result = results[corner]
        rows.append(f"| {corner} | {result['sensitivity_dbm']:.1f} | {result['blocker_dbm']:.1f} | "
                    f"{result['blocked_sensitivity_dbm']:.1f} | "
                    f"{result['blocked_sensitivity_dbm'] - result['sensitivity_dbm']:.2f} | "
                    f"{result['explained_dbm']:.1f} | {result['sensitivity_dbm'] - result['explained_dbm']:+.2f} |")
    rows += ["", "The level from the noise figure is -174 dBm/Hz + 10 log10(4 MHz) + NF + 3 dB + 12 dB, with the",
             "image band's 3 dB. The desensitisation exceeds 3 dB because the record's leak (see Noise-free record)",
             "flattens the SNR against the level near 12 dB, so the 3 dB that the blocker takes off the SNR costs",
             "more than 3 dB of level."]

    first = next(iter(corners))
    result = results[first]
    reference_formula = dbm(noise.BOLTZMANN * T0 * CHANNEL) + REFERENCE_NF_DB + REQUIRED_SNR_DB
    gap = result["sensitivity_dbm"] - REFERENCE_SENSITIVITY_DBM
    rows += [
        "", "## Against the third-harmonic reference", "",
        f"The third-harmonic reference measured {REFERENCE_SENSITIVITY_DBM:g} dBm at a bit error rate of 1e-3 and 62.5 kb/s,",
        f"with a noise figure of {REFERENCE_NF_DB:g} dB (Table I). The model at {first} reads {result['sensitivity_dbm']:.1f} dBm, "
        f"{gap:.1f} dB short of it.",
        "Table I back-calculates the noise figures of the other receivers from sensitivity = -174 dBm/Hz +",
        "signal bandwidth + NF + SNR, without an image band, and the reference does not say whether its own",
        f"measured 14 dB is the single- or the double-sideband figure. That formula gives {reference_formula:.1f} dBm for",
        f"{REFERENCE_NF_DB:g} dB and 12 dB SNR, {reference_formula - REFERENCE_SENSITIVITY_DBM:.1f} dB above the reference's measured sensitivity. The",
        "gap splits as follows.",
        "",
        f"| part of the gap at {first} | dB |",
        "|---|---|",
        f"| noise figure, model ({result['nf_db']:.2f} dB) over the reference ({REFERENCE_NF_DB:g} dB) | "
        f"{result['nf_db'] - REFERENCE_NF_DB:.2f} |",
        f"| image band's noise, which the model counts and the reference's formula leaves out | {10 * math.log10(2):.2f} |",
        f"| the reference's formula at {REFERENCE_NF_DB:g} dB over its measured sensitivity | "
        f"{reference_formula - REFERENCE_SENSITIVITY_DBM:.2f} |",
        f"| the record's sensitivity over the level from the noise figure | "
        f"{result['sensitivity_dbm'] - result['explained_dbm']:.2f} |",
        f"| sum, equal to the gap | {gap:.2f} |",
        "",
        f"Source of the model's figures: {source}.",
    ]

    rows += ["", "## Noise-free record", "",
             "The same packet with both noise densities of the model at zero gives the SNR that the record itself",
             "allows. The IF response's low section carries each on-symbol's low-frequency content into the",
             "following symbols, and the FFT's hard band edge at 4 MHz spreads the symbol edges of the top",
             "subcarriers, which lie 125 kHz under it. Both raise P_off in proportion to the signal. The",
             "expected SNR adds this leak as a power, and it is what separates the record from the analytic SNR",
             "at high levels.", "",
             f"Source: {source}.", "",
             "| corner | SNR, 0 to 4 MHz (dB) | SNR without the band limit (dB) | cost at the sensitivity (dB) | "
             "record against expected at 0 dB SNR and above, worst, without and with the blocker (dB) |",
             "|---|---|---|---|---|"]
    for corner in corners:
        result = results[corner]
        rows.append(f"| {corner} | {result['ceiling_db']:.1f} | {result['ceiling_whole_db']:.1f} | "
                    f"{result['leak_cost_db']:.2f} | {result['worst_clear_db']:.2f}, {result['worst_blocked_db']:.2f} |")
    whole = [results[corner]["ceiling_whole_db"] for corner in corners]
    rows += ["", f"Without the band limit the record allows {min(whole):.1f} to {max(whole):.1f} dB, so the band edge takes the",
             "larger part of the leak."]
    off_time = 2 * BITS * (SYMBOL - SKIP)
    scatter = 1 / math.sqrt(CHANNEL * off_time)
    rows += ["", f"P_off holds {2 * BITS} off-symbols of {(SYMBOL - SKIP) * 1e6:g} us, so its noise scatters by about "
             f"{100 * scatter:.1f}% ({10 * math.log10(1 + scatter):.2f} dB)",
             "between noise seeds. The SNR's scatter grows as the SNR falls toward 0 dB, where P_on - P_off is small against",
             "either, and the lowest levels are left out of the worst difference for that reason."]

    csv = [f"# generated by sweeps/packet.py ({command}), {source}",
           "corner,blocker,level_dbm,snr_db,analytic_snr_db"]
    for corner in corners:
        result = results[corner]
        rows += ["", f"## {corner}", "",
                 f"SNRs in dB, blocker at {result['blocker_dbm']:.1f} dBm. Source: {source}.", "",
                 "| level (dBm) | record | analytic | expected | record, blocker | analytic, blocker | expected, blocker |",
                 "|---|---|---|---|---|---|---|"]
        for level, clear, clear_analytic, clear_expected, blocked, blocked_analytic, blocked_expected in result["table"]:
            rows.append(f"| {level:.1f} | {clear:.2f} | {clear_analytic:.2f} | {clear_expected:.2f} | {blocked:.2f} | "
                        f"{blocked_analytic:.2f} | {blocked_expected:.2f} |")
            csv.append(f"{corner},none,{level:.1f},{clear:.3f},{clear_analytic:.3f}")
            csv.append(f"{corner},{result['blocker_dbm']:.1f},{level:.1f},{blocked:.3f},{blocked_analytic:.3f}")
    (ROOT / "doc" / "packet.md").write_text("\n".join(rows) + "\n")
    (ROOT / "doc" / "packet.csv").write_text("\n".join(csv) + "\n")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m sweeps.packet INPUTS")
    inputs = read_inputs(sys.argv[1])
    command = f"python3 -m sweeps.packet {sys.argv[1]}"

    # every run's files stay in the corner's folder, with a copy of its parameters
    for corner, entry in inputs["corners"].items():
        shutil.rmtree(FOLDER / corner, ignore_errors=True)
        (FOLDER / corner).mkdir(parents=True)
        entry["params"] = Path(shutil.copy(entry["params"], FOLDER / corner / "params.txt"))

    try:
        packet = Packet(FOLDER, symbols(bit_sequence()))
        results = sweep(packet, inputs["corners"])
        summarise(results, inputs["corners"])
    except MeasureError as error:
        raise SystemExit(f"packet record: {error}") from None

    for corner, result in results.items():
        print(f"{corner}: sensitivity {result['sensitivity_dbm']:.2f} dBm, {result['blocked_sensitivity_dbm']:.2f} dBm "
              f"with the blocker at {result['blocker_dbm']:.1f} dBm, noise figure {result['nf_db']:.2f} dB, level from "
              f"it {result['explained_dbm']:.2f} dBm, noise-free record {result['ceiling_db']:.1f} dB")
        print("  level  record  analytic  expected  | blocker: record  analytic  expected")
        for row in result["table"]:
            print("  {:6.1f} {:7.2f} {:9.2f} {:9.2f}  | {:16.2f} {:9.2f} {:9.2f}".format(*row))
    write(results, inputs, command)


if __name__ == "__main__":
    main()
