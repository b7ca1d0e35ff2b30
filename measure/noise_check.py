"""Transient check of the noise estimate: seeded 4kTR sources in series with the 450 ohm source
and with every switch channel, the LO running, the output density read near 2 MHz.

A command bench for the schematic (signoff sim ... --schematic), run by `make noise-check`
through sweeps/noise_check.py. Usage: python3 -m measure.noise_check DRAWS.
"""
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import MeasureError, noise, wrdata
from .noise import BOLTZMANN
from .command import ROOT, render, run_folder_from_env, signoff_files, simulate
from .run import report

LO = 1932e6
IF = 2e6
# the source's noise at the standard temperature of the noise figure, as in the estimate
T0 = 290.0
# each random value is held this long: its density is 0.75 of 4kTR at the third harmonic
HOLD = 50e-12
# the sources are this many times 4kTR in amplitude, so that the output stands well above the
# simulator's own error; the circuit stays linear at that level and the density is scaled back
SCALE = 10.0
SETTLE, SEGMENT, SEGMENTS = 0.2e-6, 1e-6, 3
STOP = SETTLE + SEGMENT * (SEGMENTS + 1) / 2
SWITCH = re.compile(r"(?mi)^(xm\d+)\s+(\S+)\s+(lop|lon)\s+(if_[pn])\s+(.*)$")


def with_switch_sources(netlist):
    """The netlist with a held random source between each switch and its IF node.

    Only the schematic's switch_quad has the switches as single devices, so a netlist without it
    is refused. A source in series with a switch adds nothing while the switch is off.
    """
    body = re.search(r"(?msi)^\.subckt\s+switch_quad\b.*?^\.ends\b", netlist)
    if not body:
        raise MeasureError("the netlist has no switch_quad subcircuit: the check runs on the schematic")
    found = SWITCH.findall(body.group(0))
    if len(found) != 4:
        raise MeasureError(f"switch_quad holds {len(found)} switches where 4 were expected")

    def series(match):
        name, rf, gate, node, rest = match.groups()
        inner = f"{node}_{name.lower()}"
        return (f"{name} {rf} {gate} {inner} {rest}\n"
                f"VN{name[2:]} {inner} {node} dc 0 trrandom(2 {{noise_hold}} 0 {{sigma_switch}})")

    return netlist[:body.start()] + SWITCH.sub(series, body.group(0)) + netlist[body.end():]


def sigma(resistance, kelvin):
    """Standard deviation of a held source with the density 4kTR near DC, times SCALE."""
    return SCALE * math.sqrt(4 * BOLTZMANN * kelvin * resistance / (2 * HOLD))


def corner_kelvin(header):
    match = re.search(r"(?mi)^\.temp\s+(-?[\d.]+)", Path(header).read_text())
    if not match:
        raise MeasureError("the header sets no .temp")
    return float(match.group(1)) + 273.15


def deck(template, header, netlist, seed, ron, kelvin, analysis):
    """The bench with its seed ahead of signoff's header, which trrandom follows."""
    text = render(template.replace("@analysis", analysis), header, netlist)
    title, rest = text.split("\n", 1)
    values = (f".param noise_hold={HOLD:g} sigma_switch={sigma(ron, kelvin):.6g} "
              f"sigma_source={sigma(225.0, T0):.6g}\n")
    return f"{title}\n.option seed={seed}\n{values}{rest}"


# the pulse sources start low, so at the operating point the lon switches conduct
OPERATING_POINT = """op
let ron = 1 / @n.xdut.xcore.{core:switch_lon_a}.nsg13_lv_nmos[gds]
echo "ron_ohm $&ron" > ron.txt"""

TRANSIENT = """save if_p if_n
tran 2p @stop 0 20p
let vif = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata @data vif"""


def on_resistance(folder):
    text = (folder / "ron.txt").read_text() if (folder / "ron.txt").is_file() else ""
    match = re.fullmatch(r"ron_ohm\s+(\S+)\s*", text)
    if not match:
        raise MeasureError("ron.txt holds no on-resistance")
    return float(match.group(1))


def measure(folder, draws):
    header, netlist = signoff_files()
    local = folder / "netlist_noise_check.spice"
    local.write_text(with_switch_sources(Path(netlist).read_text()))
    template = (ROOT / "benches" / "noise_check.sp")
    if not template.is_file():
        raise MeasureError(f"{template} is missing")
    template = template.read_text()
    kelvin = corner_kelvin(header)

    simulate(folder, "noise_check_op.sp", deck(template, header, str(local), 1, 1.0, kelvin, OPERATING_POINT))
    ron = on_resistance(folder)
    report("ron_ohm", ron)

    def one(draw):
        data = f"noise_check_{draw}.dat"
        simulate(folder, f"noise_check_{draw}.sp", deck(template, header, str(local), draw, ron, kelvin,
                                                       TRANSIENT.replace("@data", data).replace("@stop", f"{STOP:g}")))
        record = wrdata.read(folder / data, ["vif"])
        return noise.density_at(record["time"], record["vif"], IF, SETTLE, SEGMENT, SEGMENTS) / SCALE ** 2

    with ThreadPoolExecutor(draws) as pool:
        densities = np.array(list(pool.map(one, range(1, draws + 1))))
    for draw, density in enumerate(densities, 1):
        report(f"draw_{draw}_nv", 1e9 * math.sqrt(density))
    mean = float(np.mean(densities))
    report("density_nv", 1e9 * math.sqrt(mean))
    report("standard_error_db", 10 * math.log10(1 + np.std(densities, ddof=1) / math.sqrt(draws) / mean))
    report("hold_weight_third", noise.hold_weight(3 * LO, HOLD))
    print(f"source: {draws} seeded draws on the schematic, held {HOLD * 1e12:g} ps, sources {SCALE:g} times 4kTR "
          f"in amplitude and the density scaled back; {SEGMENTS} Hann segments of {SEGMENT * 1e6:g} us each")


def main():
    try:
        if len(sys.argv) != 2 or not sys.argv[1].isdigit() or int(sys.argv[1]) < 2:
            raise MeasureError("usage: python3 -m measure.noise_check DRAWS (at least 2)")
        measure(run_folder_from_env(), int(sys.argv[1]))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
