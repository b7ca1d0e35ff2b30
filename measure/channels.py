import os

import numpy as np

from . import MeasureError, blocks, model, realmodel, trim
from .command import signoff_files, simulate
from .run import main, netlists, report

# channel centres every 20 MHz from 5.5 to 5.8 GHz; the LO's third harmonic sits 2 MHz below each
CHANNELS_MHZ = tuple(range(5500, 5801, 20))
TRIM_CHANNEL_MHZ = 5800
IF_HZ = 2e6
FIGURES = ("cg_db", "cg_emf_db", "rejection_db")
# every figure here is taken at 2 MHz, where the IF response is 1 by definition; with mismatch the
# fitted response misses the held-LO .ac by up to 0.17 dB at 125 kHz, more than the model bench allows
MOST_FIT_ERROR_DB = 0.3
COLUMNS = ("channel_mhz", "lo_mhz", "cg_db", "cg_emf_db", "rejection_db", "trimmed_cg_db", "trimmed_rejection_db")


def lo_hz(channel_mhz):
    return (1e6 * channel_mhz - IF_HZ) / 3


def drives_name(channel_mhz):
    return f"drives_{channel_mhz}.txt"


def simulate_channels(folder):
    """The LO transient of the buffer on the core at every channel's f_LO."""
    header, netlist = signoff_files()
    start = blocks.nodesets(folder / "operating_point.txt")
    for channel in CHANNELS_MHZ:
        (folder / drives_name(channel)).unlink(missing_ok=True)
        title = f"polka-triplet lo drives for the {channel} MHz channel, written by measure/channels.py"
        body = blocks.lo_body(start, lo_hz(channel), drives_name(channel))
        simulate(folder, f"lo_phase_{channel}.sp", blocks.deck(title, header, netlist, body, lo=lo_hz(channel)))


def channel_values(folder, held):
    """{channel: the model's parameters there}, the held-LO parameters shared by all."""
    found = {}
    for channel in CHANNELS_MHZ:
        coefficients = model.path_coefficients(folder, drives_name(channel), 1 / lo_hz(channel))
        values = model.coefficient_values(coefficients)
        values.update(held)
        found[channel] = values
    return found


def sample_seed():
    # the sample's own seed draws the detector's noise, as in the rejection bench
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    if not seed.isdigit():
        raise MeasureError(f"SIGNOFF_SEED is {seed!r}, not a whole number")
    return int(seed) % 2**31


def evaluate(folder, values, codes):
    return realmodel.run(folder, "model_top", values, FIGURES, [f"+codes={codes}"])


def write_table(path, rows):
    lines = ["# written by measure/channels.py", " ".join(COLUMNS)]
    lines += [" ".join(f"{row[name]:.6f}" if isinstance(row[name], float) else str(row[name]) for name in COLUMNS)
              for row in rows]
    path.write_text("\n".join(lines) + "\n")


def measure(folder):
    held, held_figures = model.held_parameters(folder, MOST_FIT_ERROR_DB)
    values = channel_values(folder, held)

    # the trim search once, at the 5.8 GHz channel, on this sample's own parameters
    _, found, misses = trim.search(folder, values[TRIM_CHANNEL_MHZ], ["+cases=0", f"+seed={sample_seed()}"])
    for miss in misses:
        print(f"listed {miss}")
    codes = found[0]["codes"]
    realmodel.write_parameters(folder / f"params_{TRIM_CHANNEL_MHZ}.txt", values[TRIM_CHANNEL_MHZ])

    rows = []
    for channel in CHANNELS_MHZ:
        before = evaluate(folder, values[channel], "444")
        after = evaluate(folder, values[channel], codes)
        rows.append({"channel_mhz": channel, "lo_mhz": lo_hz(channel) / 1e6, "cg_db": before["cg_db"],
                     "cg_emf_db": before["cg_emf_db"], "rejection_db": before["rejection_db"],
                     "trimmed_cg_db": after["cg_db"], "trimmed_rejection_db": after["rejection_db"]})
    write_table(folder / "channels.txt", rows)

    cg = np.array([row["cg_db"] for row in rows])
    before = np.array([row["rejection_db"] for row in rows])
    after = np.array([row["trimmed_rejection_db"] for row in rows])
    at_trim = rows[CHANNELS_MHZ.index(TRIM_CHANNEL_MHZ)]
    report("cg_min_db", cg.min())
    report("cg_max_db", cg.max())
    report("rejection_min_db", before.min())
    report("trimmed_rejection_min_db", after.min())
    report("trimmed_rejection_trim_channel_db", at_trim["trimmed_rejection_db"])
    report("trim_search_db", found[0]["trimmed_db"])
    report("trim_codes", int(codes))
    report("trim_failures", found[0]["failed"])
    report("if_fit_error_db", held_figures["if_fit_error_db"])
    print(f"source: lo transients at {len(CHANNELS_MHZ)} channels, switch sweep, held-lo .ac, .noise and code step "
          f"on {netlists(folder)}, combined in the SystemVerilog model")


def bench(folder):
    """One sample at one corner: the block benches, an LO transient a channel, then the model."""
    model.simulate_blocks(folder, chain=False, drives=False)
    simulate_channels(folder)
    measure(folder)


if __name__ == "__main__":
    main(bench)
