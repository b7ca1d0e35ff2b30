"""Run one bench with signoff sim for a make target, which passes once every run printed its figures."""
import re
import subprocess
import sys
import tomllib

from .variant import FIGURE, ROOT


def row_figures(config, bench):
    """The figures that the rows of a configuration and of its included files read from the bench."""
    names, files = set(), [config]
    while files:
        settings = tomllib.loads((ROOT / files.pop()).read_text())
        include = settings.get("include", [])
        files += [include] if isinstance(include, str) else include
        names |= {row["figure"].split(".", 1)[1] for row in settings.get("spec", [])
                  if row.get("figure", "").startswith(f"{bench}.")}
    return names


def run_lines(output, bench):
    """What signoff sim printed for each run of the bench, after the run's label."""
    return re.findall(rf"(?m)^{re.escape(bench)} [^:\n]*: (.*)$", output)


def printed_figures(output, bench, wanted=()):
    """True when the bench has runs and every one of them shows its figures as name=number."""
    lines = run_lines(output, bench)
    for line in lines:
        if not FIGURE.match(line) or "=none" in line:
            return False
        # signoff shortens a long list to its first 30 figures and "and N more"
        shown = {name for name, _ in FIGURE.findall(line)}
        if set(wanted) - shown and not re.search(r" and \d+ more$", line):
            return False
    return bool(lines)


def main(argv=None):
    config, bench, *options = sys.argv[1:] if argv is None else argv
    done = subprocess.run(["signoff", "sim", config, bench, *options], cwd=ROOT, stdout=subprocess.PIPE, text=True)
    print(done.stdout, end="", flush=True)

    # signoff sim exits 1 for a missed row and for a run that failed alike, so the runs' own lines
    # decide: a missed row passes here, a run without its figures does not
    if done.returncode == 0:
        return 0
    if done.returncode == 1 and printed_figures(done.stdout, bench, row_figures(config, bench)):
        print(f"{bench} printed its figures in every run; signoff sim exited with 1 for a missed row "
              "(see the lines that begin with 'row')")
        return 0
    print(f"error: {bench} did not run to its figures (signoff sim exited with {done.returncode})", file=sys.stderr)
    return done.returncode or 1


if __name__ == "__main__":
    sys.exit(main())
