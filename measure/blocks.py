from pathlib import Path

import numpy as np

from . import MeasureError, groups, noise, probes, wrdata
from .command import top_level
from .headroom import STATES, solve_states

LO = 1932e6
PERIOD = 1 / LO
PATHS = "abc"
CODES = tuple(range(8))
MID_CODE = 4
SOURCE_OHM = 450.0
# the IF of every held-LO path gain, the wanted tone's
IF_HZ = 2e6
# one period from the operating point settles the buffer: the next three read the phases within
# 2e-4 degree of four read after two
SETTLE, PERIODS = 1, 3
STEP = 5e-12
# reference temperature of the noise figure, as the noise bench's estimate takes it
T0 = 290.0
# gate sweep of the lone switch, past both rails for the drives' overshoot
GATE_LOW, GATE_HIGH, GATE_STEP = -0.3, 1.6, 5e-3

BENCH = """\
VDD vdd 0 {vdd}
VDDLO vdd_lo 0 {vdd}
RLOA lo_as lo_a 100
RLOB lo_bs lo_b 100
RLOC lo_cs lo_c 100
VTA2 ta2 0 {vdd}
VTA1 ta1 0 0
VTA0 ta0 0 @trim_a0
VTB2 tb2 0 {vdd}
VTB1 tb1 0 0
VTB0 tb0 0 0
VTC2 tc2 0 {vdd}
VTC1 tc1 0 0
VTC0 tc0 0 0
RT2A ta2 trim_a2 1k
RT1A ta1 trim_a1 1k
RT0A ta0 trim_a0 1k
RT2B tb2 trim_b2 1k
RT1B tb1 trim_b1 1k
RT0B tb0 trim_b0 1k
RT2C tc2 trim_c2 1k
RT1C tc1 trim_c1 1k
RT0C tc0 trim_c0 1k
CLP if_p 0 1p
CLN if_n 0 1p
XDUT rf_p rf_n lo_a lo_b lo_c trim_a2 trim_a1 trim_a0 trim_b2 trim_b1 trim_b0
+ trim_c2 trim_c1 trim_c0 if_p if_n vdd_lo vdd 0 polka_triplet
"""

# the operating point from scratch needs dynamic gmin stepping, about 400 iterations; the other
# decks' operating points start from this one through .nodeset and take about 10 each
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
let lop_a = v(xdut.lop_a)
let lon_a = v(xdut.lon_a)
let lop_b = v(xdut.lop_b)
let lon_b = v(xdut.lon_b)
let lop_c = v(xdut.lop_c)
let lon_c = v(xdut.lon_c)
set wr_singlescale
set wr_vecnames
wrdata drives.txt lop_a lon_a lop_b lon_b lop_c lon_c
.endc
"""

# one switch of quad a alone, its source and drain at 0 V as in the quad; its own instance, so in a
# mismatch sample it carries a draw of its own
SWITCH_DECK = """\
VGATE gate 0 0
XSWITCH 0 gate 0 0 @device

.control
save @n.xswitch.n@model[gds]
dc vgate @low @high @increment
let g = @n.xswitch.n@model[gds]
set wr_singlescale
set wr_vecnames
wrdata switch_g.txt g
.endc
"""

PATHS_DECK = """\
VLOA lo_as 0 {vdd}
VLOB lo_bs 0 0
VLOC lo_cs 0 {vdd}
VRF sp 0 dc 0 ac 1
* noiseless, the source's share is added in the model
RSP sp rf_p 225 noisy=0
RSN 0 rf_n 225 noisy=0
@nodesets

.control
op
@switches
let rail = v(vdd)
set rail = "$&rail"
set wr_singlescale
set wr_vecnames
@steps
@extra
.endc
"""

HELD_STEP = """\
alter vloa dc = @a
alter vlob dc = @b
alter vloc dc = @c
@codes
ac lin 3 @low @high
let g = (v(if_p) - v(if_n)) / (v(rf_p) - v(rf_n))
let g_re = real(g[0])
let g_im = imag(g[0])
echo "@state @path @code $&g_re $&g_im" >> paths.txt
"""

# the mid-code held state 101 again, for the IF response and the noise
RESPONSE_STEP = """\
alter vloa dc = $rail
alter vlob dc = 0
alter vloc dc = $rail
@codes
ac dec 10 3e3 1e7
let g = (v(if_p) - v(if_n)) / (v(rf_p) - v(rf_n))
wrdata if_response.txt g
"""

NOISE_STEP = """\
noise v(if_p,if_n) vrf lin 2 1.9e6 2e6
setplot previous
wrdata noise.txt onoise_spectrum
"""

# a 2 MHz tone with the LO held, path a stepped from code 4 to 5 once the record has begun
STEP_DECK = """\
VLOA lo_as 0 {vdd}
VLOB lo_bs 0 0
VLOC lo_cs 0 {vdd}
VRFP sp 0 sin(0 0.5m @if)
VRFN sn 0 sin(0 -0.5m @if)
RSP sp rf_p 225
RSN sn rf_n 225
@nodesets
.option method=gear

.control
save if_p if_n rf_p rf_n
tran @step @stop 0 @step
let vif = v(if_p) - v(if_n)
let vpin = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata code_step.txt vif vpin
.endc
"""
STEP_AT, STEP_STOP, STEP_MAX = 1e-6, 40e-6, 10e-9

# the wanted tone alone through the whole chain, as the chain bench drives it
CHAIN_DECK = """\
.param tedge=30p tlo={1/flo} frf=@wanted arf=1m
VLOA lo_as 0 pulse(0 {vdd} {0*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOB lo_bs 0 pulse(0 {vdd} {1*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOC lo_cs 0 pulse(0 {vdd} {2*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VRFP sp 0 sin(0 {arf/2} {frf})
VRFN sn 0 sin(0 {-arf/2} {frf})
RSP sp rf_p 225
RSN sn rf_n 225
.option method=gear trtol=20 reltol=2e-3

.control
save if_p if_n rf_p rf_n sp sn
tran 2p @stop 0 20p
let vif = v(if_p) - v(if_n)
let vpin = v(rf_p) - v(rf_n)
let vemf = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
wrdata chain.dat vif vpin vemf
.endc
"""


def fill(template, **values):
    for name, value in sorted(values.items(), key=lambda item: -len(item[0])):
        template = template.replace(f"@{name}", str(value))
    return template


def lo_body(nodesets, lo=LO, name="drives.txt"):
    """The LO transient's deck body at f_LO = lo, its drives written to name."""
    period = 1 / lo
    body = fill(LO_DECK, step=f"{STEP:.3g}", stop=f"{(SETTLE + PERIODS) * period:.6g}",
                start=f"{SETTLE * period:.6g}", nodesets=nodesets)
    return body.replace("wrdata drives.txt", f"wrdata {name}")


def deck(title, header, netlist, body, step_code=False, lo=LO):
    """A deck on signoff's header and netlist, with path a's lowest trim bit stepped if asked."""
    trim = f"pulse(0 {{vdd}} {STEP_AT:.3g} 10n 10n 1 2)" if step_code else "0"
    bench = fill(BENCH, trim_a0=trim)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', top_level(), f".param flo={lo:.9g}",
                      bench, body, ".end", ""])


def lone_deck(title, header, body):
    """A deck of the kit's devices alone, without the circuit."""
    return "\n".join([title, f'.include "{header}"', body, ".end", ""])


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
    """Control lines that echo every switch's gds in the held state into switches.txt."""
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


def switch_device(netlist):
    """Model and parameters of quad a's first switch, as the netlist places it."""
    text = Path(netlist).read_text()
    name = probes.find(probes.flatten(text), "switch_a")[0]
    subckts, _ = groups.parse(text)
    master = "core"
    for part in name.split("."):
        found = [item for item in subckts.get(master, []) if item[0] == part]
        if len(found) != 1:
            raise MeasureError(f"switch {name} is not in the netlist once")
        _, _, master, params = found[0]
    if master not in groups.MOS:
        raise MeasureError(f"switch {name} is a {master}, not a MOS")
    return master, " ".join(f"{key}={value}" for key, value in params.items())


def held_steps(stepped=PATHS, codes=CODES):
    """Each stepped path through its codes with the others at mid-code, in the three held states.

    The mid-code configuration is run once, under the first stepped path, or under 'mid' when
    no path is stepped.
    """
    level = {"0": "0", "1": "$rail"}
    settings = [("mid", MID_CODE)] if not stepped else []
    for path in stepped:
        settings += [(path, code) for code in codes if code != MID_CODE or path == stepped[0]]
    steps = []
    for state in STATES:
        for path, code in settings:
            steps.append(fill(HELD_STEP, a=level[state[0]], b=level[state[1]], c=level[state[2]],
                              codes=trim_lines(path, code), low=f"{IF_HZ:.6g}", high=f"{1.5 * IF_HZ:.6g}",
                              state=state, path=path, code=code))
    return "".join(steps)


def trim_lines(path, code):
    """alter lines that set the three trim codes, path at code and the others at mid-code."""
    return code_lines([code if name == path else MID_CODE for name in PATHS])


def code_lines(codes):
    """alter lines that set paths a, b and c to the three codes given."""
    level = {"0": "0", "1": "$rail"}
    lines = []
    for name, code in zip(PATHS, codes, strict=True):
        bits = format(int(code), "03b")
        lines += [f"alter vt{name}{2 - index} dc = {level[bit]}" for index, bit in enumerate(bits)]
    return "\n".join(lines)


def held_gains(rows):
    """Complex gains of the three paths, {(path, code): [a, b, c]}, from rows of 'state path code re im'.

    The configuration 'mid' (or the first stepped path at mid-code) is filed under every path at
    mid-code.
    """
    seen = {}
    for row in rows:
        state, path, code, real, imag = row
        try:
            code, gain = int(code), complex(float(real), float(imag))
        except ValueError:
            code = None
        if state not in STATES or path not in (*PATHS, "mid") or code not in CODES or not np.isfinite(gain):
            raise MeasureError(f"unreadable row: {' '.join(row)}")
        # the deck appends with >>, so a second run into the same folder repeats every row
        if (state, path, code) in seen:
            raise MeasureError(f"paths.txt holds state {state}, path {path} at code {code} twice")
        seen[state, path, code] = gain
    gains = {}
    for path, code in sorted({(path, code) for _, path, code in seen}):
        missing = [state for state in STATES if (state, path, code) not in seen]
        if missing:
            raise MeasureError(f"path {path} at code {code} lacks the held states {', '.join(missing)}")
        gains[path, code] = solve_states({state: seen[state, path, code] for state in STATES})
    mid = [key for key in gains if key[1] == MID_CODE]
    if len(mid) != 1:
        raise MeasureError(f"paths.txt holds {len(mid)} mid-code configurations, not 1")
    for path in PATHS:
        gains[path, MID_CODE] = gains[mid[0]]
    gains.pop(("mid", MID_CODE), None)
    return gains


def gain_values(gains):
    """The model's gain parameters, gain_mid_K and gain_JC_K, from held_gains' table at every code."""
    values = {}
    for index, path in enumerate(PATHS):
        values[f"gain_mid_{path}_re"] = gains[PATHS[0], MID_CODE][index].real
        values[f"gain_mid_{path}_im"] = gains[PATHS[0], MID_CODE][index].imag
    for stepped in PATHS:
        for code in CODES:
            if code == MID_CODE:
                continue
            if (stepped, code) not in gains:
                raise MeasureError(f"paths.txt lacks path {stepped} at code {code}")
            for index, path in enumerate(PATHS):
                values[f"gain_{stepped}{code}_{path}_re"] = gains[stepped, code][index].real
                values[f"gain_{stepped}{code}_{path}_im"] = gains[stepped, code][index].imag
    return values


def noise_density(folder):
    """Output noise density (V^2/Hz) at 2 MHz of every device but the source, LO held."""
    spectrum = wrdata.read(folder / "noise.txt", ["onoise_spectrum"])
    at = abs(spectrum["frequency"] - IF_HZ) < 1
    if at.sum() != 1:
        raise MeasureError("noise.txt holds no single point at 2 MHz")
    return float(spectrum["onoise_spectrum"][at][0]) ** 2


def source_density():
    """The source's thermal noise (V^2/Hz at the EMF) in both sidebands of the third harmonic, with the
    folded terms of the higher odd multiples of 3."""
    return (1 + noise.FOLDED_LIMIT) * 2 * 4 * noise.BOLTZMANN * T0 * SOURCE_OHM
