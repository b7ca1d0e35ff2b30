import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import MeasureError, _time_axis, probes, wrdata
from .command import simulate, top_level
from .headroom import CODES, STATES, path_gains, read_table
from .run import main, report

ROOT = Path(__file__).resolve().parents[1]
MODEL = [ROOT / "model" / "front_end.sv", ROOT / "model" / "mismatch_top.sv"]

LO = 1932e6
PERIOD = 1 / LO
# one period from the operating point settles the buffer: the next three read the phases within
# 2e-4 degree of four read after two
SETTLE, PERIODS = 1, 3
STEP = 5e-12
PATHS = "abc"
SOURCE_OHM = 450.0
MID_CODE = 4
# IF of each harmonic's tone, its path gain file, and the N-path loading constant of its mode
IF_HZ = {1: 3e6, 3: 2e6}
GAIN_FILES = {1: "paths_3mhz.txt", 3: "paths_2mhz.txt"}
LOADING = {1: 5 / 3, 3: 8 / 3}

# the four switches of each quad, read for R_on, by label: the netlist's own names differ between
# the schematic and the extraction, so measure.probes finds them by their gate nets
SWITCHES = [f"switch_{path}{device}" for path in PATHS for device in (1, 2, 3, 4)]

FILES = ("operating_point.txt", "drives.txt", "switches.txt", "paths_2mhz.txt", "paths_3mhz.txt", "model_params.txt",
         "model.log")

BENCH = """\
VDD vdd 0 {vdd}
VDDLO vdd_lo 0 {vdd}
RLOA lo_as lo_a 100
RLOB lo_bs lo_b 100
RLOC lo_cs lo_c 100
VTA2 ta2 0 {vdd}
VTA1 ta1 0 0
VTA0 ta0 0 0
RT2A ta2 trim_a2 1k
RT1A ta1 trim_a1 1k
RT0A ta0 trim_a0 1k
RT2B vdd trim_b2 1k
RT1B 0 trim_b1 1k
RT0B 0 trim_b0 1k
RT2C vdd trim_c2 1k
RT1C 0 trim_c1 1k
RT0C 0 trim_c0 1k
CLP if_p 0 1p
CLN if_n 0 1p
XDUT rf_p rf_n lo_a lo_b lo_c trim_a2 trim_a1 trim_a0 trim_b2 trim_b1 trim_b0
+ trim_c2 trim_c1 trim_c0 if_p if_n vdd_lo vdd 0 polka_triplet
"""

# the operating point from scratch needs dynamic gmin stepping, about 400 iterations; the other
# decks' 20 operating points start from this one through .nodeset and take about 10 each
OP_DECK = """\
VLOA lo_as 0 {vdd}
VLOB lo_bs 0 0
VLOC lo_cs 0 {vdd}
RSP rf_p 0 225
RSN rf_n 0 225

.control
op
set wr_singlescale
set wr_vecnames
wrdata operating_point.txt all
.endc
"""

LO_DECK = """\
.param edge=30p
VLOA lo_as 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
VLOB lo_bs 0 pulse(0 {vdd} {1/(3*flo)} {edge} {edge} {0.5/flo-edge} {1/flo})
VLOC lo_cs 0 pulse(0 {vdd} {2/(3*flo)} {edge} {edge} {0.5/flo-edge} {1/flo})
RSP rf_p 0 225
RSN rf_n 0 225
@nodesets

.control
save v(xdut.lop_a) v(xdut.lon_a) v(xdut.lop_b) v(xdut.lon_b) v(xdut.lop_c) v(xdut.lon_c)
tran @step @stop @start
let drive_a = v(xdut.lop_a) - v(xdut.lon_a)
let drive_b = v(xdut.lop_b) - v(xdut.lon_b)
let drive_c = v(xdut.lop_c) - v(xdut.lon_c)
set wr_singlescale
set wr_vecnames
wrdata drives.txt drive_a drive_b drive_c
.endc
"""

PATHS_DECK = """\
VLOA lo_as 0 {vdd}
VLOB lo_bs 0 0
VLOC lo_cs 0 {vdd}
VRF sp 0 dc 0 ac 1
RSP sp rf_p 225
RSN 0 rf_n 225
@nodesets

.control
op
@switches
let rail = v(vdd)
set rail = "$&rail"
@steps
.endc
"""

HELD_STEP = """\
alter vloa dc = @a
alter vlob dc = @b
alter vloc dc = @c
alter vta2 dc = @t2
alter vta1 dc = @t1
alter vta0 dc = @t0
ac lin 3 @low @high
let g = (v(if_p) - v(if_n)) / (v(rf_p) - v(rf_n))
let low_re = real(g[0])
let low_im = imag(g[0])
let high_re = real(g[2])
let high_im = imag(g[2])
echo "@state @code $&low_re $&low_im" >> paths_2mhz.txt
echo "@state @code $&high_re $&high_im" >> paths_3mhz.txt
"""


def fill(template, **values):
    for name, value in sorted(values.items(), key=lambda item: -len(item[0])):
        template = template.replace(f"@{name}", str(value))
    return template


def held_steps():
    """Path gains in the three held states, path a stepped through its codes, the others at mid-code."""
    level = {"0": "0", "1": "$rail"}
    steps = []
    for state in STATES:
        for code in CODES:
            bits = format(code, "03b")
            steps.append(fill(HELD_STEP, a=level[state[0]], b=level[state[1]], c=level[state[2]], t2=level[bits[0]],
                              t1=level[bits[1]], t0=level[bits[2]], low=f"{IF_HZ[3]:.6g}", high=f"{IF_HZ[1]:.6g}",
                              state=state, code=code))
    return "".join(steps)


def deck(title, header, netlist, body):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', top_level(), f".param flo={LO:.6g}",
                      BENCH, body, ".end", ""])


def nodesets(path):
    """.nodeset lines for every circuit node of an operating point that wrdata wrote."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    rows = [row.split() for row in path.read_text().splitlines() if row.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise MeasureError(f"{path.name} does not hold one row of names and one of values")
    lines = []
    for name, value in zip(*rows):
        # device-internal nodes and branch currents carry a '#'
        if name == "time" or "#" in name:
            continue
        try:
            volts = float(value)
        except ValueError:
            raise MeasureError(f"{path.name} gives {name} as {value!r}") from None
        if not np.isfinite(volts):
            raise MeasureError(f"{path.name} gives {name} as {value!r}")
        lines.append(f".nodeset v({name})={volts:.10g}")
    if not lines:
        raise MeasureError(f"{path.name} holds no node voltage")
    return "\n".join(lines)


def switch_lines(netlist):
    devices = probes.flatten(Path(netlist).read_text())
    lines = []
    for path in PATHS:
        found = probes.find(devices, f"switch_{path}")
        if len(found) != 4:
            raise MeasureError(f"quad {path} has {len(found)} switches, not 4")
        for index, name in enumerate(found, start=1):
            label = f"switch_{path}{index}"
            lines.append(f"let gds_{label} = @n.xdut.xcore.{name}.nsg13_lv_nmos[gds]")
            lines.append(f'echo "{label} $&gds_{label}" >> switches.txt')
    return "\n".join(lines)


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


def drive_phase(t, y, name):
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
    if np.any(np.abs(periods - PERIOD) > 0.02 * PERIOD):
        raise MeasureError(f"drive {name} does not switch at f_LO")
    centres = highs.mean(axis=1)
    phase = np.degrees(np.angle(np.mean(np.exp(2j * np.pi * centres / PERIOD))))
    duty = np.mean(highs[:, 1] - highs[:, 0]) / PERIOD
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


def pin_over_emf(harmonic, ron):
    """Pin over EMF of the source in one harmonic's mode, from the N-path formula."""
    return 1 / (1 + LOADING[harmonic] * SOURCE_OHM / (2 * ron))


def gain_error(gains):
    """Rms of the path gains' deviations from their mean, relative to it."""
    gains = np.asarray(gains)
    mean = gains.mean()
    return float(np.sqrt(np.mean(np.abs(gains - mean) ** 2)) / abs(mean))


def run_model(folder, parameters):
    """Run the SystemVerilog model in Icarus on the parameters and return what it prints."""
    source = folder / "model_params.txt"
    lines = [f"{name} {value:.12g}\n" for name, value in parameters.items()]
    source.write_text("# written by measure/mismatch.py\n" + "".join(lines))
    compiled, log = folder / "model.vvp", folder / "model.log"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, MODEL)], capture_output=True, text=True)
        if built.returncode != 0:
            raise MeasureError(f"iverilog failed: {built.stderr.strip()[:300]}")
        done = subprocess.run(["vvp", "-n", str(compiled), f"+params={source}"], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MeasureError(f"{error.filename} is not installed") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the model stopped: {(done.stdout + done.stderr).strip()[-300:]}")
    printed = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            if match[1] in printed:
                raise MeasureError(f"the model printed {match[1]} twice")
            printed[match[1]] = float(match[2])
    missing = {"fundamental_out", "third_out", "rejection_db"} - set(printed)
    if missing:
        raise MeasureError(f"the model did not print {', '.join(sorted(missing))}")
    return printed


def measure(folder):
    data = wrdata.read(folder / "drives.txt", [f"drive_{path}" for path in PATHS])
    t = data["time"]
    if t[-1] - t[0] < (PERIODS - 0.01) * PERIOD:
        raise MeasureError(f"drives.txt spans {(t[-1] - t[0]) * 1e12:.0f} ps, {PERIODS} LO periods are needed")
    drives = [drive_phase(t, data[f"drive_{path}"], path) for path in PATHS]
    errors = phase_errors([phase for phase, _ in drives])

    ron = on_resistance(read_table(folder / "switches.txt", 2))
    gains = {harmonic: path_gains(read_table(folder / GAIN_FILES[harmonic], 4))[MID_CODE] for harmonic in IF_HZ}

    parameters = {}
    for harmonic in (1, 3):
        for path, gain in zip(PATHS, gains[harmonic]):
            parameters[f"gain_{harmonic}_{path}_re"] = gain.real
            parameters[f"gain_{harmonic}_{path}_im"] = gain.imag
    for index, path in enumerate(PATHS):
        parameters[f"phase_{path}_deg"] = 120 * index + errors[index]
    for path, (_, duty) in zip(PATHS, drives):
        parameters[f"duty_{path}"] = duty
    for harmonic in (1, 3):
        parameters[f"pin_over_emf_{harmonic}"] = pin_over_emf(harmonic, ron)
    printed = run_model(folder, parameters)

    report("rejection_db", printed["rejection_db"])
    report("gain_error_pct", 100 * gain_error(gains[1]))
    report("phase_error_deg", np.sqrt(np.mean(errors**2)))
    report("pin_over_emf_1", parameters["pin_over_emf_1"])
    report("pin_over_emf_3", parameters["pin_over_emf_3"])
    report("ron_ohm", ron)
    print("source: lo transient and held-lo .ac on the netlists, combined in the SystemVerilog model")


def bench(folder):
    """Simulate one sample at one corner through signoff's header and netlist, then measure it."""
    given = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).is_file():
            raise MeasureError(f"{key} does not name a file")
        given[key] = value
    for name in FILES:
        (folder / name).unlink(missing_ok=True)

    header, netlist = given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"]
    simulate(folder, "operating_point.sp",
             deck("polka-triplet operating point, written by measure/mismatch.py", header, netlist, OP_DECK))
    start = nodesets(folder / "operating_point.txt")
    lo = fill(LO_DECK, step=f"{STEP:.3g}", stop=f"{(SETTLE + PERIODS) * PERIOD:.6g}", start=f"{SETTLE * PERIOD:.6g}",
              nodesets=start)
    simulate(folder, "lo_phase.sp", deck("polka-triplet lo drive phases, written by measure/mismatch.py", header, netlist, lo))
    held = fill(PATHS_DECK, switches=switch_lines(netlist), steps=held_steps(), nodesets=start)
    simulate(folder, "paths.sp", deck("polka-triplet path gains with the lo held, written by measure/mismatch.py", header,
                                      netlist, held))
    measure(folder)


if __name__ == "__main__":
    main(bench)
