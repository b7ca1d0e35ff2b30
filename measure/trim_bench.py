from . import model, trim
from .command import signoff_files
from .run import main, netlists, report

# cases of the size that the mismatch run shows: per path 1.1% of gain and 0.75 degree of LO phase
CASES, SEED = 20, 1
GAIN_SIGMA, PHASE_SIGMA_DEG = 0.011, 0.75
# the last case's detector stops answering after this many measurements
WITHHOLD = 5


def bench(folder):
    """The block benches at the typical corner, then the trim search around the model and its reset test."""
    signoff_files()
    times = model.simulate_blocks(folder, chain=False)
    values, figures, _ = model.parameters(folder)
    settle = values["settle_s"]
    arguments = [f"+cases={CASES}", f"+seed={SEED}", f"+gain_sigma={GAIN_SIGMA}",
                 f"+phase_sigma_deg={PHASE_SIGMA_DEG}", f"+settle_s={settle:.6g}", f"+withhold={WITHHOLD}"]
    printed, found, misses = trim.search(folder, values, arguments)
    unknowns, clocks = trim.reset_test(folder)

    for item in found:
        print(f"case {item['case']}: {item['pre_db']:.2f} dB before trim, {item['trimmed_db']:.2f} dB at "
              f"{item['codes']}, lattice best {item['best_db']:.2f} dB at {item['best_codes']}, "
              f"{item['measurements']} measurements, {item['failed']} checks failed")
    for miss in misses:
        print(f"listed {miss}")
    for name in trim.SEARCH_FIGURES:
        report(name, printed[name])
    report("reset_unknowns", unknowns)
    report("reset_clocks", clocks)
    report("settle_us", 1e6 * settle)
    report("cpu_blocks_s", sum(times.values()))
    print(f"source: block benches at tt, {netlists(folder)}, the trim search logic around the SystemVerilog model")


if __name__ == "__main__":
    main(bench)
