"""The datasheet's plots and its table of rows, from the run folders of a sign-off run."""
import argparse
import csv
import json
import re
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

from . import MeasureError, ifresponse, realmodel, wrdata
from .ifresponse import response
from .noise import FOLDED_LIMIT
from .startup import BIAS_AFTER, DEVICES, LNA_AFTER, RAMPS, SETTLED_PCT
from .subcarriers import SUBCARRIERS

# no display on the CI machines
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = (ROOT / "signoff" / "polka_triplet.toml", ROOT / "signoff" / "core.toml")
SCRIPT = "measure/plots.py"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
SIZE, DPI = (6.4, 4.0), 100
MODEL_FIGURES = {
    "mismatch": "model, block parameters",
    "trim_bench": "logic around the model",
    "model": "model against the chain",
}
GROUPS = {
    "switch": "switches",
    "lna_thermal": "LNA channel",
    "lna_n_flicker": "LNA NMOS flicker",
    "lna_p_flicker": "LNA PMOS flicker",
    "lna_bias": "LNA triode bias",
    "tia": "TIA",
    "other": "other",
}
CHANNEL_COLUMNS = ("corner", "channel_mhz", "cg_db_mean", "rejection_before_worst_db", "rejection_after_worst_db")
PACKET_COLUMNS = ("corner", "blocker", "level_dbm", "snr_db", "analytic_snr_db")
SNR_LIMIT_DB = 12

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "axes.grid": True,
                     "grid.alpha": 0.3})


# configuration

def load_toml(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path} is not valid TOML: {error}") from None


def configuration(path):
    """The [[spec]] rows (locked file first), the benches by name and the corners of one configuration."""
    own = load_toml(path)
    included = load_toml(ROOT / own["include"]) if "include" in own else {}
    rows = included.get("spec", []) + own.get("spec", [])
    benches = {bench["name"]: bench for bench in own.get("bench", [])}
    corners = [corner["name"] for corner in included.get("corner", []) + own.get("corner", [])]
    for row in rows:
        if row["figure"].split(".", 1)[0] not in benches:
            raise MeasureError(f"row {row['name']} of {path.name} names no bench of the configuration")
    return rows, benches, corners


def spec_row(name, path=CONFIGS[0]):
    rows, _, _ = configuration(path)
    found = [row for row in rows if row["name"] == name]
    if len(found) != 1:
        raise MeasureError(f"{path.name} does not hold the row {name} exactly once")
    return found[0]


# run folders

def log_name(settings):
    """Where a bench's figures are printed: a command bench's log, a post step's, or the deck's own."""
    if "command" in settings:
        return "command.log"
    return "post.log" if "post" in settings else "run.log"


class Run:
    def __init__(self, folder, name):
        self.folder = Path(folder)
        self.name = name
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise MeasureError(f"{self.spec} is missing: {self.folder} is not a sign-off run folder")
        _, self.benches, _ = configuration(CONFIGS[0])

    def bench(self, bench, where):
        folder = self.spec / bench / where
        if not folder.is_dir():
            raise MeasureError(f"{folder} is missing")
        return folder

    def log(self, bench):
        return log_name(self.benches[bench])

    def figure(self, bench, where, name):
        return read_figure(self.bench(bench, where) / self.log(bench), name)

    def netlists(self, bench, where):
        return netlist_kind(self.bench(bench, where))


def read_figure(path, name):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise MeasureError(f"{path} holds {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} reads {found[0]!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}: {name} is {found[0]}")
    return value


def netlist_kind(folder):
    """'extracted core' or 'schematic', from the comment lines that head the cells that signoff wrote."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells} is missing")
    header = []
    for line in cells.read_text(errors="replace").splitlines():
        if not line.startswith("*"):
            break
        header.append(line.lower())
    return "extracted core" if any("extracted by" in line for line in header) else "schematic"


def described(kind):
    if kind == "extracted core":
        return "extracted core, LO buffer, TIA and bias schematic"
    return "schematic netlists"


def samples(run, bench, corner):
    """The folders of a sampled bench at one corner, in sample order; the numbers must run from 1."""
    parent = run.spec / bench
    found = {}
    for folder in parent.glob(f"{corner}_sample_*"):
        number = folder.name.rsplit("_", 1)[1]
        if number.isdigit():
            found[int(number)] = folder
    if not found:
        raise MeasureError(f"{parent} holds no {corner}_sample_N folder")
    missing = sorted(set(range(1, max(found) + 1)) - set(found))
    if missing:
        raise MeasureError(f"{parent} lacks {corner}_sample_{missing[0]}")
    return [found[number] for number in sorted(found)]


# figure helpers

def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.9, bottom=0.2, wspace=0.3)
    return figure, axes


def footer(figure, text):
    figure.text(0.01, 0.01, textwrap.fill(text, 150), fontsize=6, color="0.3", ha="left", va="bottom")
    figure.text(0.99, 0.01, SCRIPT, fontsize=6, color="0.5", ha="right", va="bottom")


def save(figure, out, name):
    path = out / f"{name}.png"
    figure.savefig(path, dpi=DPI, metadata={"Software": SCRIPT})
    plt.close(figure)
    return path


def limit_line(axes, value, text, style="--", colour="0.2"):
    axes.axhline(value, color=colour, linestyle=style, linewidth=0.9)
    axes.annotate(text, (1, value), xycoords=("axes fraction", "data"), xytext=(-2, 2),
                  textcoords="offset points", ha="right", va="bottom", fontsize=7, color=colour,
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 0.5})


# 1: conversion gain against IF

def plot_conversion_gain(run, out):
    figure, axes = new_figure()
    frequency = np.logspace(np.log10(30e3), np.log10(10e6), 200)
    kinds = set()
    subcarriers_shown = False
    for corner in CORNERS:
        colour = COLOURS[corner]
        folder = run.bench("model", corner)
        parameters = realmodel.read_parameters(folder / "model_top_params.txt", ifresponse.NAMES)
        shape = np.abs(response(frequency, parameters) / response(parameters["if_reference_hz"], parameters))
        cg_model = run.figure("model", corner, "cg_model_db")
        axes.plot(frequency / 1e6, cg_model + 20 * np.log10(shape), color=colour, linewidth=1.2, label=corner)

        cg, cg_flat = run.figure("chain", corner, "cg_db"), run.figure("chain", corner, "cg_flat_db")
        axes.plot([2, 4.5], [cg, cg_flat], "o", color=colour, markersize=5, markerfacecolor="none")
        kinds.update({run.netlists("model", corner), run.netlists("chain", corner)})

        held = run.spec / "subcarriers" / corner / "subcarriers.dat"
        if held.is_file():
            data = wrdata.read(held, ["gain"])
            if data["frequency"].shape != SUBCARRIERS.shape or not np.allclose(data["frequency"], SUBCARRIERS):
                raise MeasureError(f"{held} does not hold the 13 subcarrier frequencies")
            gain_db = 20 * np.log10(np.abs(data["gain"]))
            at_reference = np.argmin(np.abs(SUBCARRIERS - 2e6))
            axes.plot(SUBCARRIERS / 1e6, gain_db - gain_db[at_reference] + cg, "x", color=colour, markersize=4)
            kinds.add(run.netlists("subcarriers", corner))
            subcarriers_shown = True

    axes.set_xscale("log")
    axes.set_xlim(0.03, 10)
    axes.set_xticks([0.03, 0.1, 0.3, 1, 2, 4.5, 10], ["0.03", "0.1", "0.3", "1", "2", "4.5", "10"])
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain against IF, RF pins to IF output")
    corners = axes.legend(loc="lower center", ncol=4)
    axes.add_artist(corners)
    markers = [plt.Line2D([], [], color="0.3", label="model, fitted IF response"),
               plt.Line2D([], [], color="0.3", marker="o", linestyle="none", markerfacecolor="none",
                          label="chain, 2 and 4.5 MHz")]
    if subcarriers_shown:
        markers.append(plt.Line2D([], [], color="0.3", marker="x", linestyle="none",
                                  label="subcarriers, LO held, set to the chain at 2 MHz"))
    axes.legend(handles=markers, loc="upper right")
    axes.set_ylim(top=axes.get_ylim()[1] + 2)
    footer(figure, f"{run.name}. Curves from the model with block parameters, points from transistors; "
                   f"netlists: {', '.join(described(kind) for kind in sorted(kinds))}.")
    return save(figure, out, "conversion_gain")


# 2: power split at tt

def plot_power(run, out, split=None):
    chain = {name: run.figure("chain", "tt", name)
             for name in ("lo_buffer_mw", "lo_input_mw", "power_mw", "lo_share_pct")}
    names = ("lna_mw", "tia_mw", "bias_mw", "vdd_mw")
    headroom_log = run.bench("headroom", "tt") / run.log("headroom")
    carried = all(re.search(rf"(?m)^{name}\s*=", headroom_log.read_text(errors="replace")) for name in names)
    source = run if carried else split
    if source is None:
        raise MeasureError(f"{headroom_log} holds no lna_mw, tia_mw and bias_mw; "
                           "give a headroom run that does with --split")
    blocks = {name: source.figure("headroom", "tt", name) for name in names}

    labels = ["LO buffer supply", "LO inputs", "LNAs", "TIA", "bias"]
    values = [chain["lo_buffer_mw"], chain["lo_input_mw"], blocks["lna_mw"], blocks["tia_mw"], blocks["bias_mw"]]
    colours = ["tab:red", "tab:orange", "tab:blue", "tab:cyan", "tab:gray"]
    figure, axes = new_figure()
    figure.subplots_adjust(left=0.2)
    bars = axes.barh(labels[::-1], values[::-1], color=colours[::-1])
    for bar, value in zip(bars, values[::-1]):
        axes.annotate(f"{value:.3f} mW", (bar.get_width(), bar.get_y() + bar.get_height() / 2),
                      xytext=(3, 0), textcoords="offset points", va="center", fontsize=7)
    axes.set_xlim(0, 1.2 * max(values))
    axes.set_xlabel("power (mW)")
    axes.grid(axis="y", visible=False)
    axes.set_title(f"Power at tt: {chain['power_mw']:.2f} mW with the LO running, "
                   f"LO share {chain['lo_share_pct']:.0f}%")
    running = chain["power_mw"] - chain["lo_buffer_mw"] - chain["lo_input_mw"]
    axes.text(0.98, 0.04, f"vdd with the LO running (chain): {running:.3f} mW\n"
                          f"vdd at the held-LO operating point: {blocks['vdd_mw']:.3f} mW",
              transform=axes.transAxes, ha="right", va="bottom", fontsize=7)
    where = (f"{run.name}" if carried else
             f"{split.name}, because the sign-off run does not carry the split yet")
    footer(figure, f"LO figures: chain bench, {run.name}, {described(run.netlists('chain', 'tt'))}. "
                   f"LNAs, TIA and bias: headroom operating point with the LO held, {where}, "
                   f"{described(source.netlists('headroom', 'tt'))}.")
    return save(figure, out, "power")


# 3: noise figure and its groups

def plot_noise(run, out):
    limit = spec_row("noise_figure")["max"]
    figure, axes = new_figure()
    figure.subplots_adjust(right=0.72)
    bottom = np.zeros(len(CORNERS))
    nf = np.array([run.figure("noise", corner, "nf_db") for corner in CORNERS])
    factor = 10 ** (nf / 10)
    source = 1 + FOLDED_LIMIT
    axes.bar(CORNERS, [source] * len(CORNERS), color="0.85", label="source, folded terms")
    bottom += source
    colours = plt.get_cmap("tab10").colors
    for index, (group, label) in enumerate(GROUPS.items()):
        share = np.array([run.figure("noise", corner, f"share_{group}_pct") for corner in CORNERS]) / 100
        units = share * (factor - source)
        axes.bar(CORNERS, units, bottom=bottom, color=colours[index], label=label)
        bottom += units
    for position, (value, top) in enumerate(zip(nf, factor)):
        axes.annotate(f"{value:.2f} dB", (position, top), xytext=(0, 2), textcoords="offset points",
                      ha="center", va="bottom", fontsize=7)
    limit_line(axes, 10 ** (limit / 10), f"{limit:g} dB")
    axes.set_ylim(0, 1.12 * max(factor.max(), 10 ** (limit / 10)))
    axes.set_ylabel("noise factor F")
    axes.grid(axis="x", visible=False)
    axes.set_title("DSB noise figure from 450 ohm, by device group")
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5))
    kinds = {run.netlists("noise", corner) for corner in CORNERS}
    footer(figure, f"{run.name}. Estimate from .noise at 2 MHz with the LO held, {', '.join(map(described, kinds))}.")
    return save(figure, out, "noise_figure")


# 4: rejection over the mismatch samples

def plot_rejection(run, out):
    before_row, after_row = spec_row("rejection"), spec_row("rejection_trimmed")
    corner = before_row["corners"][0]
    folders = samples(run, "mismatch", corner)
    if len(folders) != before_row["samples"]:
        raise MeasureError(f"{run.spec / 'mismatch'} holds {len(folders)} samples at {corner}, "
                           f"the row asks for {before_row['samples']}")
    log = run.log("mismatch")
    before = np.array([read_figure(folder / log, "rejection_db") for folder in folders])
    after = np.array([read_figure(folder / log, "rejection_trim_db") for folder in folders])
    number = np.arange(1, len(folders) + 1)
    figure, axes = new_figure()
    axes.vlines(number, before, after, color="0.75", linewidth=0.8)
    axes.plot(number, before, "o", color="tab:red", markersize=4, label="before trim")
    axes.plot(number, after, "s", color="tab:blue", markersize=4, label="after the trim search")
    limit_line(axes, before_row["min"], f"{before_row['min']:g} dB, before trim")
    limit_line(axes, after_row["min"], f"{after_row['min']:g} dB, after trim (stretch)", style=":")
    axes.set_xlim(0, len(folders) + 1)
    axes.set_ylim(min(before.min(), before_row["min"]) - 3, max(after.max(), after_row["min"]) + 3)
    axes.set_xlabel(f"mismatch sample at {corner}")
    axes.set_ylabel("fundamental rejection (dB)")
    axes.set_title(f"Rejection, worst {before.min():.1f} dB before and {after.min():.1f} dB after trim")
    axes.legend(loc="upper left")
    footer(figure, f"{run.name}. Model with block parameters from each sample's "
                   f"{described(netlist_kind(folders[0]))}.")
    return save(figure, out, "rejection")


# 5: S11 across the band

def plot_s11(run, out):
    row = spec_row("s11")
    frequencies = row["at"]["rf_mhz"]
    figure, axes = new_figure()
    kinds = set()
    for corner in CORNERS:
        values = [run.figure("s11", f"{corner}_rf_mhz_{mhz}", "s11_db") for mhz in frequencies]
        axes.plot(frequencies, values, "o-", color=COLOURS[corner], markersize=4, label=corner)
        kinds.update(run.netlists("s11", f"{corner}_rf_mhz_{mhz}") for mhz in frequencies)
    limit_line(axes, row["max"], f"{row['max']:g} dB")
    low, high = axes.get_ylim()
    axes.set_ylim(low, max(high, row["max"] + 2))
    axes.set_xlabel("RF (MHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("S11 at the 50 ohm port through the 1:3 transformer")
    axes.legend(loc="lower left", ncol=4)
    footer(figure, f"{run.name}. Transient reflection on transistors, {', '.join(map(described, kinds))}.")
    return save(figure, out, "s11")


# 6: start-up on both ramps

def plot_startup(run, out):
    folder = run.bench("startup", "tt")
    figure, panels = new_figure(2)
    figure.subplots_adjust(top=0.84)
    held = []
    for axes, (ramp, end) in zip(panels, RAMPS.items()):
        names = ["vr", "vr_ref"] + [name + tail for name in DEVICES for tail in ("", "_ref")]
        data = wrdata.read(folder / f"startup_{ramp}.dat", names)
        time = data["time"] * 1e6
        held += [np.ptp(data[name]) == 0 for name in DEVICES]
        for index, name in enumerate(DEVICES):
            relative = 100 * data[name] / data[name + "_ref"][0]
            axes.plot(time, relative, color="tab:blue", linewidth=0.8, alpha=0.7,
                      label="LNA self-bias, six devices" if index == 0 else None)
        axes.plot(time, 100 * data["vr"] / data["vr_ref"][0], color="tab:red", linewidth=1.2, label="bias current")
        for at, colour in ((end + BIAS_AFTER, "tab:red"), (end + LNA_AFTER, "tab:blue")):
            axes.axvline(at * 1e6, color=colour, linestyle=":", linewidth=0.9)
        axes.axhspan(100 - SETTLED_PCT, 100 + SETTLED_PCT, color="0.85")
        axes.set_xscale("log")
        axes.set_xlim(0.05, time[-1])
        axes.set_ylim(-5, 125)
        axes.set_xlabel("time (us)")
        axes.set_title(f"supply ramp of {ramp}s")
        bias = run.figure("startup", "tt", f"bias_error_{ramp}_pct")
        lna = run.figure("startup", "tt", f"lna_error_{ramp}_pct")
        axes.text(0.97, 0.05, f"bias error {bias:.2g}% at {1e6 * (end + BIAS_AFTER):g} us\n"
                              f"LNA error {lna:.2g}% at {1e6 * (end + LNA_AFTER):g} us",
                  transform=axes.transAxes, ha="right", va="bottom", fontsize=7)
    panels[0].set_ylabel("% of the conducting operating point")
    panels[0].legend(loc="center left")
    figure.suptitle(f"Start-up at tt, LO held: bias judged 5 us and LNAs 100 us after the ramp, "
                    f"{SETTLED_PCT:g}% band", fontsize=9)
    # a record that holds one value throughout shows the deck's bug, not a settled circuit
    note = (" Every LNA record holds one value throughout, the current at the end of the transient, "
            "because the deck's save list does not outlive its reset." if all(held) else "")
    footer(figure, f"{run.name}. Startup bench, {described(run.netlists('startup', 'tt'))}.{note}")
    return save(figure, out, "startup")


# 7 and 8: the records

def read_records(path, columns):
    if not path.is_file():
        raise MeasureError(f"{path} is missing; make it, or leave the records' plots out with --no-records")
    lines = path.read_text(errors="replace").splitlines()
    comments = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows or tuple(cell.strip() for cell in rows[0]) != columns:
        raise MeasureError(f"{path} does not begin with the columns {','.join(columns)}")
    records = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise MeasureError(f"{path}: data row {number} has {len(row)} fields, not {len(columns)}")
        record = {"corner": row[0].strip()}
        for name, cell in zip(columns[1:], row[1:]):
            # the packet record gives the blocker's level in dBm, or none
            if name == "blocker" and cell.strip() == "none":
                record[name] = None
                continue
            try:
                record[name] = float(cell)
            except ValueError:
                raise MeasureError(f"{path}: data row {number}: {name} reads {cell!r}") from None
        records.append(record)
    if not records:
        raise MeasureError(f"{path} holds no data rows")
    if not comments:
        raise MeasureError(f"{path} has no comment line to name the run that made it")
    return records, comments


def records_footer(path, comments):
    return f"{path.name}: {' '.join(comments[:2])}"


def by_corner(records, path, order, corners=("tt", "ss_hot")):
    found = {}
    for corner in corners:
        found[corner] = sorted((record for record in records if record["corner"] == corner),
                               key=lambda record: record[order])
        if not found[corner]:
            raise MeasureError(f"{path} holds no row at {corner}")
    return found


def plot_channels(path, records, comments, out):
    before_row, after_row = spec_row("rejection"), spec_row("rejection_trimmed")
    figure, (gain, rejection) = new_figure(2)
    for corner, rows in by_corner(records, path, "channel_mhz").items():
        channel = [row["channel_mhz"] for row in rows]
        gain.plot(channel, [row["cg_db_mean"] for row in rows], "o-", color=COLOURS[corner], markersize=3,
                  label=corner)
        rejection.plot(channel, [row["rejection_before_worst_db"] for row in rows], "o-", color=COLOURS[corner],
                       markersize=3, label=f"{corner}, before trim")
        rejection.plot(channel, [row["rejection_after_worst_db"] for row in rows], "s--", color=COLOURS[corner],
                       markersize=3, label=f"{corner}, after trim")
    limit_line(rejection, before_row["min"], f"{before_row['min']:g} dB")
    limit_line(rejection, after_row["min"], f"{after_row['min']:g} dB (stretch)", style=":")
    values = [row[name] for row in records for name in ("rejection_before_worst_db", "rejection_after_worst_db")]
    rejection.set_ylim(min(min(values), before_row["min"]) - 4, max(max(values), after_row["min"]) + 2)
    gain.set_ylabel("conversion gain, mean (dB)")
    rejection.set_ylabel("worst fundamental rejection (dB)")
    for axes in (gain, rejection):
        axes.set_xlabel("channel centre (MHz)")
    gain.legend(loc="best")
    gain.set_title("Conversion gain across the channels")
    rejection.set_title("Rejection before trim (solid) and after")
    footer(figure, records_footer(path, comments))
    return save(figure, out, "channels")


def plot_packet(path, records, comments, out):
    figure, axes = new_figure()
    for corner, rows in by_corner(records, path, "level_dbm").items():
        for blocker, style in ((False, "-"), (True, "--")):
            chosen = [row for row in rows if (row["blocker"] is not None) == blocker]
            if not chosen:
                raise MeasureError(f"{path} holds no row at {corner} {'with' if blocker else 'without'} a blocker")
            level = [row["level_dbm"] for row in chosen]
            label = f"{corner}, blocker at {chosen[0]['blocker']:g} dBm" if blocker else f"{corner}, no blocker"
            axes.plot(level, [row["snr_db"] for row in chosen], "o" + style, color=COLOURS[corner],
                      markersize=3, label=label, markerfacecolor="none" if blocker else None)
            axes.plot(level, [row["analytic_snr_db"] for row in chosen], style, color=COLOURS[corner],
                      linewidth=0.6, alpha=0.5)
    limit_line(axes, SNR_LIMIT_DB, f"{SNR_LIMIT_DB} dB")
    axes.set_xlabel("input level (dBm)")
    axes.set_ylabel("output SNR (dB)")
    axes.set_title("Output SNR against input level (thin lines: analytic)")
    axes.legend(loc="upper left")
    footer(figure, records_footer(path, comments))
    return save(figure, out, "packet")


# the table of rows

def direction(row):
    if "min" in row and "max" in row:
        return "band"
    return "min" if "min" in row else "max"


def worst(row, values):
    """The worst of several (value, where) pairs under the row's limit."""
    kind = direction(row)
    if kind == "min":
        return min(values)
    if kind == "max":
        return max(values)
    return min(values, key=lambda pair: min(pair[0] - row["min"], row["max"] - pair[0]))


def limit_text(row):
    kind = direction(row)
    if kind == "band":
        return f"{row['min']:g} to {row['max']:g}"
    if kind == "min":
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}" if "max" in row else "reported"


def number(value):
    return f"{value:.4g}"


def read_values(spec):
    """{row: {where: value}} from spec/values.csv, or None where the run has none."""
    path = spec / "values.csv"
    if not path.is_file():
        return None
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path} does not hold the columns row, where and value")
        for line in reader:
            try:
                found.setdefault(line["row"], {})[line["where"]] = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: {line} is not a figure") from None
    return found


class Table:
    """Cells of one run's rows, from spec/values.csv where it holds them, else from the bench folders."""

    def __init__(self, folder, config):
        self.folder = Path(folder) if folder else None
        self.present = bool(self.folder) and (self.folder / "spec").is_dir()
        self.rows, self.benches, self.corners = configuration(config)
        self.values = read_values(self.folder / "spec") if self.present else None

    def log(self, bench):
        return log_name(self.benches[bench])

    def from_folders(self, row, corner):
        """[(value, where)] of one row at one corner from the bench's own folders, and what kept a
        folder from giving its figure."""
        bench, name = row["figure"].split(".", 1)
        parent = self.folder / "spec" / bench
        if "at" in row:
            (key, settings), = row["at"].items()
            places = [(f"{corner}_{key}_{value}", f"{value:g} {key.rsplit('_', 1)[-1].replace('mhz', 'MHz')}")
                      for value in settings]
        elif "samples" in row:
            places = [(folder.name, f"sample {folder.name.rsplit('_', 1)[1]}")
                      for folder in sorted(parent.glob(f"{corner}_sample_*"), key=lambda path: path.name)]
        else:
            places = [(corner, corner)]
        found, missing = [], []
        for place, where in places:
            log = parent / place / self.log(bench)
            if not log.parent.is_dir():
                missing.append("not run")
            elif not log.is_file():
                missing.append(f"no {log.name} in {bench}/{place}")
            else:
                try:
                    found.append((read_figure(log, name), where))
                except MeasureError:
                    missing.append(f"failed, see {bench}/{place}/{log.name}")
        return found, missing

    def from_values(self, row, corner):
        held = self.values.get(row["name"], {})
        found = []
        for where, value in held.items():
            words = where.replace(",", " ").split()
            if words[0] != corner:
                continue
            if "sigma" in words:
                found.append((value, f"sigma of {words[words.index('of') + 1]}"))
            elif "sample" in words:
                found.append((value, f"sample {words[words.index('sample') + 1]}"))
            elif len(words) > 1 and "=" in words[1]:
                key, setting = words[1].split("=", 1)
                found.append((value, f"{setting} {key.rsplit('_', 1)[-1].replace('mhz', 'MHz')}"))
            else:
                found.append((value, corner))
        return found

    def cell(self, row, corner):
        if not self.present:
            return "not run"
        bench = row["figure"].split(".", 1)[0]
        corners = row.get("corners", self.corners)
        if corner not in corners:
            if "no_corners" in self.benches[bench]:
                return "no corners"
            return f"not run ({', '.join(corners)} only)"
        found = self.from_values(row, corner) if self.values is not None else []
        missing = []
        if not found:
            found, missing = self.from_folders(row, corner)
        failed = [reason for reason in missing if reason != "not run"]
        if failed:
            return failed[0]
        if not found:
            return "not run"
        value, where = worst(row, found)
        notes = []
        if where.startswith("sigma"):
            notes.append(where)
        elif len(found) > 1:
            notes.append(f"worst of {len(found)}, {where if where.startswith('sample') else 'at ' + where}")
        elif where != corner:
            notes.append(f"at {where}")
        if missing:
            notes.append(f"{len(missing)} of {len(found) + len(missing)} not run")
        return number(value) + (f" ({', '.join(notes)})" if notes else "")

    def kind(self, row):
        """Which netlists made a row's figures, from the cells of its bench's first folder."""
        if not self.present:
            return None
        bench = row["figure"].split(".", 1)[0]
        parent = self.folder / "spec" / bench
        folders = sorted(path for path in parent.glob("*") if path.is_dir()) if parent.is_dir() else []
        if not folders:
            return None
        if bench == "trim_flow":
            return "OpenROAD flow"
        kind = netlist_kind(folders[0])
        return f"{MODEL_FIGURES[bench]}, {kind}" if bench in MODEL_FIGURES else kind


def report_status(folder):
    """{row: status} from a run's report.json, stretch rows from its notes."""
    path = Path(folder) / "report.json" if folder else None
    if path is None or not path.is_file():
        return {}
    try:
        spec = json.loads(path.read_text())["checks"]["spec"]
    except (json.JSONDecodeError, KeyError) as error:
        raise MeasureError(f"{path} holds no spec check: {error}") from None
    words = {"pass": "met", "fail": "missed", "error": "error"}
    found = {}
    for item in spec.get("items", []):
        status = words.get(item["status"], item["status"])
        found[item["name"]] = status + (", pending" if "pending" in item else "")
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (\w+)", note)
        if match:
            found[match.group(1)] = f"stretch, {match.group(2)}"
    return found


ROWS_BEGIN = "<!-- rows: generated by measure/plots.py, make plots -->"
ROWS_END = "<!-- end of rows -->"


def place_table(path, text):
    """The table in place of whatever stands between the datasheet's two row markers."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    document = path.read_text()
    if document.count(ROWS_BEGIN) != 1 or document.count(ROWS_END) != 1 or \
            document.index(ROWS_BEGIN) > document.index(ROWS_END):
        raise MeasureError(f"{path} does not hold the two row markers once each, in order")
    head, rest = document.split(ROWS_BEGIN)
    _, tail = rest.split(ROWS_END)
    path.write_text(f"{head}{ROWS_BEGIN}\n{text}{ROWS_END}{tail}")
    return path


def write_table(path, runs, source, datasheet=None):
    """runs: [(label, folder, name, core folder)] with the extracted run first."""
    header = ["row", "limit", "unit"]
    for label, _, _, _ in runs:
        header += [f"{label}, {corner}" for corner in CORNERS]
    header += ["netlists", "status"]
    lines = [f"Generated by {SCRIPT} ({source}).", ""]
    lines.append(" ".join(f"The {label} columns are from {name}." for label, _, name, _ in runs)
                 + " A cell holds the row's figure at that corner, the worst where the row has samples or "
                 "several frequencies, and otherwise says why it is empty. The netlists column names what the "
                 "row's bench simulated: the extracted core beside the schematic LO buffer, TIA and bias, or "
                 "schematics throughout, and whether the figure is the model's. The status is signoff's "
                 f"verdict in {runs[0][2]}.")
    lines += ["", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for config in CONFIGS:
        tables = []
        for _, folder, _, core in runs:
            where = folder if config == CONFIGS[0] else core
            tables.append(Table(where, config))
        status = report_status(runs[0][1] if config == CONFIGS[0] else runs[0][3])
        for row in tables[0].rows:
            name = f"`{row['name']}`" + (" (stretch)" if row.get("stretch") else "")
            cells = [f"{name}: {row['about']}", limit_text(row), row.get("unit", "count")]
            kinds = []
            for (label, _, _, _), table in zip(runs, tables):
                cells += [table.cell(row, corner) for corner in CORNERS]
                kind = table.kind(row)
                if kind:
                    kinds.append(f"{label}: {kind}" if len(runs) > 1 else kind)
            cells += ["; ".join(kinds) or "not run", status.get(row["name"], "not judged")]
            lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
    text = "\n".join(lines) + "\n"
    if datasheet:
        return place_table(datasheet, text)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# command line

# a token that starts at the root or the home folder
FOLDER = re.compile(r"(?:^|[\s'\"(=])~?/")


def and_list(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def make_command(options):
    """The make command behind the table, with the runs by name and their folders left out."""
    words = ["make", "plots", f"RUN_NAME={shlex.quote(options.name)}"]
    folders = ["RUN"]
    if options.schematic:
        words.append(f"SCHEMATIC_NAME={shlex.quote(options.schematic_name)}")
        folders.append("SCHEMATIC_RUN")
    if options.split:
        words.append(f"SPLIT_NAME={shlex.quote(options.split_name)}")
        folders.append("SPLIT_RUN")
    if options.no_records:
        words.append("PLOTS_OPTIONS=--no-records")
    text = f"`{' '.join(words)}`, with {and_list(folders)} set to the folders of those runs"
    if not options.no_records and options.records != Path("doc"):
        text += " and RECORDS to the folder of the channel and packet records"
    return text


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plots", description=__doc__)
    parser.add_argument("run", type=Path, help="the folder that signoff run fills")
    parser.add_argument("--run", dest="name", required=True, help="the run's name, printed under every plot")
    parser.add_argument("--schematic", type=Path, help="a run of every bench with --schematic, for the table")
    parser.add_argument("--schematic-name", help="that run's name")
    parser.add_argument("--split", type=Path, help="a headroom run with lna_mw, tia_mw and bias_mw at tt")
    parser.add_argument("--split-name", help="that run's name")
    parser.add_argument("--records", type=Path, default=Path("doc"), help="folder of channels.csv and packet.csv")
    parser.add_argument("--no-records", action="store_true", help="leave the channel and packet plots out")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--table", type=Path, help="markdown file for the table of rows")
    parser.add_argument("--datasheet", type=Path, help="a document whose row markers take the table of rows")
    options = parser.parse_args(argv)
    if options.split and not options.split_name:
        parser.error("--split needs --split-name")
    if options.schematic and not options.schematic_name:
        parser.error("--schematic needs --schematic-name")
    for option, name in (("--run", options.name), ("--schematic-name", options.schematic_name),
                         ("--split-name", options.split_name)):
        if name and FOLDER.search(name):
            parser.error(f"{option} holds a folder ({name}): name the run by its commit and command")
    return options


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    try:
        run = Run(options.run, options.name)
        split = Run(options.split, options.split_name) if options.split else None
        records = {}
        if not options.no_records:
            for name, columns in (("channels.csv", CHANNEL_COLUMNS), ("packet.csv", PACKET_COLUMNS)):
                path = options.records / name
                records[name] = (path, *read_records(path, columns))
        options.out.mkdir(parents=True, exist_ok=True)
        written = [plot_conversion_gain(run, options.out), plot_power(run, options.out, split),
                   plot_noise(run, options.out), plot_rejection(run, options.out),
                   plot_s11(run, options.out), plot_startup(run, options.out)]
        if records:
            written += [plot_channels(*records["channels.csv"], options.out),
                        plot_packet(*records["packet.csv"], options.out)]
        if options.table or options.datasheet:
            runs = [("extracted", options.run, options.name, options.run.parent / "core")]
            if options.schematic:
                runs.append(("schematic", options.schematic, options.schematic_name,
                             options.schematic.parent / "core"))
            written.append(write_table(options.table, runs, make_command(options), options.datasheet))
    except MeasureError as error:
        raise SystemExit(f"error: {error}") from None
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
