"""Conversion gain and fundamental rejection across the 5.5 to 5.8 GHz channels, before and after a trim
found once at 5.8 GHz, over the 30 mismatch samples at tt and ss_hot, through the model.

Writes a configuration of its own in build/records/ (the locked rows and the project's cells and
benches, without the planted faults, plus the channel bench and its row), runs it with signoff sim,
and records the result in doc/channels.md and doc/channels.csv. It also names, for each corner, the
sample with the least rejection after trim at 5.8 GHz, with its parameters and codes, in
build/records/packet_inputs.json for the packet record. Run with `make channels`.
"""
import json
import re
import subprocess
import sys

import numpy as np

from .variant import ROOT

LOCK = ROOT / "signoff" / "polka_triplet.limits.toml"
CONFIG = ROOT / "signoff" / "polka_triplet.toml"
FOLDER = ROOT / "build" / "records"
CORNERS = ("tt", "ss_hot")
SAMPLES = 30
TRIM_CHANNEL = 5800
COLUMNS = ("channel_mhz", "lo_mhz", "cg_db", "cg_emf_db", "rejection_db", "trimmed_cg_db", "trimmed_rejection_db")
SPECIFIED_DB = 35.0

BENCH = """\
[[bench]]
name = "channels"
command = "python3 -m measure.channels"
cell = ["lo_buffer", "core", "tia", "bias"]
minutes = 30

[[spec]]
name = "channel_rejection"
figure = "channels.trimmed_rejection_min_db"
min = 35
unit = "dB"
samples = 30
corners = ["tt", "ss_hot"]
stretch = true
about = "Least fundamental rejection over the channels after a trim found at 5.8 GHz, on the model"
"""


def configuration():
    """The locked rows and the project's cells and benches, without faults, and the channel bench."""
    project = re.sub(r'(?m)^include = .*\n', "", CONFIG.read_text())
    project = re.sub(r"(?ms)^\[\[fault\]\].*?(?=^\[\[|\Z)", "", project)
    return "\n\n".join([LOCK.read_text().strip(), project.strip(), BENCH.strip()]) + "\n"


def read_table(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0]) != COLUMNS or any(len(line) != len(COLUMNS) for line in lines[1:]):
        raise SystemExit(f"{path} does not hold the columns {' '.join(COLUMNS)}")
    try:
        return [dict(zip(COLUMNS, map(float, line))) for line in lines[1:]]
    except ValueError:
        raise SystemExit(f"{path} holds a value that is not a number") from None


def read_search(path):
    """The trim codes that a sample's bench printed, and the search's listed misses."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    text = path.read_text()
    match = re.search(r"^trim_codes = (\d+)$", text, re.M)
    if not match:
        raise SystemExit(f"{path} prints no trim codes")
    misses = [line[len("listed miss: "):] for line in text.splitlines() if line.startswith("listed miss: ")]
    return match[1].zfill(3), misses


def collect(runs):
    """{corner: {sample: (rows, codes, folder, misses)}} from the run folders."""
    found = {}
    for corner in CORNERS:
        found[corner] = {}
        for sample in range(1, SAMPLES + 1):
            folder = runs / "spec" / "channels" / f"{corner}_sample_{sample}"
            codes, misses = read_search(folder / "command.log")
            found[corner][sample] = (read_table(folder / "channels.txt"), codes, folder, misses)
    return found


def summary(found):
    """Per corner and channel: the mean gain, and the worst rejection before and after trim with its sample."""
    table = {}
    for corner, samples in found.items():
        channels = [row["channel_mhz"] for row in next(iter(samples.values()))[0]]
        for index, channel in enumerate(channels):
            rows = {sample: rows[index] for sample, (rows, *_) in samples.items()}
            if any(row["channel_mhz"] != channel for row in rows.values()):
                raise SystemExit(f"the samples at {corner} do not list the same channels")
            before = min(rows, key=lambda sample: rows[sample]["rejection_db"])
            after = min(rows, key=lambda sample: rows[sample]["trimmed_rejection_db"])
            table[corner, int(channel)] = {
                "lo_mhz": rows[before]["lo_mhz"],
                "cg_db_mean": float(np.mean([row["cg_db"] for row in rows.values()])),
                "cg_db_low": min(row["cg_db"] for row in rows.values()),
                "cg_db_high": max(row["cg_db"] for row in rows.values()),
                "cg_emf_db_mean": float(np.mean([row["cg_emf_db"] for row in rows.values()])),
                "before_db": rows[before]["rejection_db"], "before_sample": before,
                "after_db": rows[after]["trimmed_rejection_db"], "after_sample": after,
                "under": sum(row["trimmed_rejection_db"] < SPECIFIED_DB for row in rows.values()),
            }
    return table


def worst_at_trim(found):
    """Per corner, the sample with the least rejection after trim at the trim channel."""
    chosen = {}
    for corner, samples in found.items():
        def after(sample):
            rows = samples[sample][0]
            return next(row["trimmed_rejection_db"] for row in rows if row["channel_mhz"] == TRIM_CHANNEL)
        sample = min(samples, key=after)
        rows, codes, folder, _ = samples[sample]
        params = folder / f"params_{TRIM_CHANNEL}.txt"
        if not params.is_file():
            raise SystemExit(f"{params} is missing")
        chosen[corner] = {"params": str(params), "codes": codes, "sample": sample, "channel_mhz": TRIM_CHANNEL,
                          "rejection_db": after(sample)}
    return chosen


def document(table, found, chosen, run, printed):
    lines = [
        "Generated by sweeps/channels.py (`make channels`), outside CI. Model figures, with parameters from block",
        f"benches on the drawn core's extraction (the other blocks schematic), {run}.",
        "",
        "# Channel sweep",
        "",
        "The record takes the model's parameters at every 20 MHz channel from 5.5 to 5.8 GHz, with the LO at",
        "(f_c - 2 MHz)/3, for each of the 30 fixed-seed mismatch samples (seeds 1 to 30, those of the rejection",
        "bench) at tt and ss_hot. The benches with the LO held (path gains at every code, IF response, noise,",
        "code step) do not depend on the LO frequency and run once a sample. The LO transient of the buffer on",
        "the core runs at each channel's f_LO and gives that channel's conversion coefficients. The trim search",
        "of rtl/trim_search.sv runs once a sample, around the model at the 5.8 GHz channel, and its codes are",
        "then kept at every channel. The conversion gain is from the RF pins to the IF output at 2 MHz, at",
        "mid-code. The rejection is the third harmonic's gain over the fundamental's, both from the EMF.",
        "Every figure is taken at 2 MHz, where the model's IF response is 1 by definition, so the record fits",
        "the IF response with a tolerance of 0.3 dB rather than the model bench's 0.1 dB: with mismatch the",
        "two fitted sections miss the held-LO .ac by up to about 0.17 dB at 125 kHz (if_fit_error_db below).",
        "",
    ]
    for corner in CORNERS:
        codes = sorted({codes for _, codes, _, _ in found[corner].values()})
        missed = {sample: misses for sample, (_, _, _, misses) in found[corner].items() if misses}
        lines += [f"## {corner}", "",
                  "| channel (MHz) | f_LO (MHz) | conversion gain, mean (dB) | range over samples (dB) | "
                  "rejection before trim, worst (dB) | sample | after trim, worst (dB) | sample | "
                  f"samples under {SPECIFIED_DB:.0f} dB after trim |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for (name, channel), row in sorted(table.items()):
            if name != corner:
                continue
            lines.append(f"| {channel} | {row['lo_mhz']:.3f} | {row['cg_db_mean']:.2f} | {row['cg_db_low']:.2f} to "
                         f"{row['cg_db_high']:.2f} | {row['before_db']:.1f} | {row['before_sample']} | "
                         f"{row['after_db']:.1f} | {row['after_sample']} | {row['under']} |")
        worst = min(row["after_db"] for (name, _), row in table.items() if name == corner)
        lines += ["", f"The codes found at 5.8 GHz span {len(codes)} different settings. The least rejection after "
                  f"trim over every channel and sample is {worst:.1f} dB."]
        if missed:
            lines += [f"The search's own check listed a miss in {len(missed)} of {len(found[corner])} samples:", ""]
            lines += [f"- sample {sample}: {'; '.join(misses)}" for sample, misses in sorted(missed.items())]
        else:
            lines += ["The search's own checks listed no miss."]
        lines += [""]
    lines += ["## Inputs of the packet record", "",
              "The sample with the least rejection after trim at the 5.8 GHz channel, per corner:", "",
              "| corner | sample | codes | rejection after trim at 5.8 GHz (dB) |", "|---|---|---|---|"]
    for corner in CORNERS:
        item = chosen[corner]
        lines.append(f"| {corner} | {item['sample']} | {item['codes']} | {item['rejection_db']:.1f} |")
    lines += ["", "## What signoff sim printed", "", "```", *printed, "```", ""]
    return "\n".join(lines)


def csv(table, run):
    lines = [f"# generated by sweeps/channels.py (make channels), model figures, parameters from {run}",
             "corner,channel_mhz,cg_db_mean,rejection_before_worst_db,rejection_after_worst_db"]
    for (corner, channel), row in sorted(table.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        lines.append(f"{corner},{channel},{row['cg_db_mean']:.4f},{row['before_db']:.4f},{row['after_db']:.4f}")
    return "\n".join(lines) + "\n"


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main():
    """python3 -m sweeps.channels [WORKERS] [--again]: --again writes the documents from the last run's folders."""
    arguments = sys.argv[1:]
    again = "--again" in arguments
    workers = next((item for item in arguments if item.isdigit()), "8")
    runs = FOLDER / "channels"
    printed_path = FOLDER / "channels_printed.txt"
    if not again:
        FOLDER.mkdir(parents=True, exist_ok=True)
        config = FOLDER / "records.toml"
        config.write_text(configuration())
        run = f"signoff sim of the channel bench at commit {revision()}"
        done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "channels", "--corner",
                               ",".join(CORNERS), "-j", workers, "--samples", str(SAMPLES), "--out",
                               str(runs.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
        printed = [line for line in done.stdout.splitlines() if line.strip()]
        if not any(line.startswith("channels ") for line in printed):
            raise SystemExit(f"signoff sim gave no figures:\n{done.stdout}\n{done.stderr}")
        printed_path.write_text("\n".join([run, *printed]) + "\n")
    if not printed_path.is_file():
        raise SystemExit(f"{printed_path} is missing: run the record without --again first")
    run, *printed = printed_path.read_text().splitlines()
    found = collect(runs)
    table = summary(found)
    chosen = worst_at_trim(found)
    (ROOT / "doc" / "channels.md").write_text(document(table, found, chosen, run, printed))
    (ROOT / "doc" / "channels.csv").write_text(csv(table, run))
    # the packet record takes the rejection from the model itself
    inputs = {corner: {key: value for key, value in item.items() if key != "rejection_db"}
              for corner, item in chosen.items()}
    (FOLDER / "packet_inputs.json").write_text(json.dumps({"run": run, "corners": inputs}, indent=1) + "\n")
    print("\n".join(printed))


if __name__ == "__main__":
    main()
