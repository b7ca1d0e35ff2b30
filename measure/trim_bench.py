from . import MeasureError, blocks, model, trim
from .command import signoff_files, simulate
from .headroom import read_table
from .run import main, netlists, report

# cases of the size that the mismatch run shows: per path 1.1% of gain and 0.75 degree of LO phase
CASES, SEED = 20, 1
GAIN_SIGMA, PHASE_SIGMA_DEG = 0.011, 0.75
# the last case's detector stops answering after this many measurements
WITHHOLD = 5
# vdd power at mid-code and at codes whose sum is the search's largest, 16
POWER_CODES = ("444", "565", "655", "556", "466", "277", "727", "772")

POWER_DECK = """\
VLOA lo_as 0 {vdd}
VLOB lo_bs 0 0
VLOC lo_cs 0 {vdd}
RSP rf_p 0 225
RSN rf_n 0 225
@nodesets

.control
@steps
.endc
"""

POWER_STEP = """\
@codes
op
let milliwatts = -i(vdd) * v(vdd) * 1e3
echo "@label $&milliwatts" >> power.txt
"""


def power(folder, header, netlist):
    """vdd power (mW) with the LO held, at each of POWER_CODES."""
    (folder / "power.txt").unlink(missing_ok=True)
    steps = "op\nlet rail = v(vdd)\nset rail = \"$&rail\"\n" + "".join(
        blocks.fill(POWER_STEP, codes=blocks.code_lines(codes), label=codes) for codes in POWER_CODES)
    body = blocks.fill(POWER_DECK, nodesets=blocks.nodesets(folder / "operating_point.txt"), steps=steps)
    simulate(folder, "power.sp", blocks.deck("polka-triplet vdd power at trim codes, written by measure/trim_bench.py",
                                             header, netlist, body))
    return read_power(folder)


def read_power(folder):
    found = {}
    for codes, value in read_table(folder / "power.txt", 2):
        if codes in found:
            raise MeasureError(f"power.txt gives codes {codes} twice")
        try:
            found[codes] = float(value)
        except ValueError:
            raise MeasureError(f"power.txt gives {codes} as {value!r}") from None
    if sorted(found) != sorted(POWER_CODES) or not all(0 < value < 100 for value in found.values()):
        raise MeasureError("power.txt does not hold a power for each of the codes")
    return found


def bench(folder):
    """The block benches at the typical corner, then the trim search around the model and its reset test."""
    header, netlist = signoff_files()
    times = model.simulate_blocks(folder, chain=False)
    milliwatts = power(folder, header, netlist)
    values, figures, _ = model.parameters(folder)
    settle = values["settle_s"]
    arguments = [f"+cases={CASES}", f"+seed={SEED}", f"+gain_sigma={GAIN_SIGMA}",
                 f"+phase_sigma_deg={PHASE_SIGMA_DEG}", f"+settle_s={settle:.6g}", f"+withhold={WITHHOLD}"]
    printed, found, misses = trim.search(folder, values, arguments)
    unknowns, clocks = trim.reset_test(folder)

    for item in found:
        print(f"case {item['case']}: {item['pre_db']:.2f} dB before trim, {item['trimmed_db']:.2f} dB at "
              f"{item['codes']}, lattice best {item['best_db']:.2f} dB at {item['best_codes']}, "
              f"{item['allowed_db']:.2f} dB at {item['allowed_codes']} within the codes' sum, "
              f"{item['measurements']} measurements, {item['failed']} checks failed")
    for miss in misses:
        print(f"listed {miss}")
    for name in trim.SEARCH_FIGURES:
        report(name, printed[name])
    report("reset_unknowns", unknowns)
    report("reset_clocks", clocks)
    report("settle_us", 1e6 * settle)
    report("vdd_mid_mw", milliwatts["444"])
    report("vdd_sum16_mw", max(milliwatts[codes] for codes in POWER_CODES[1:]))
    report("cpu_blocks_s", sum(times.values()))
    print(f"source: block benches at tt, {netlists(folder)}, the trim search logic around the SystemVerilog model")


if __name__ == "__main__":
    main(bench)
