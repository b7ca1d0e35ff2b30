from . import MeasureError
from .run import main


def table(folder):
    """Seconds of each ngspice run under a signoff output folder, by bench and point.

    signoff writes a run's deck just before ngspice starts and ngspice writes the log to its end,
    so the two files' times bound the run.
    """
    rows = []
    for log in sorted(folder.glob("**/spec/*/*/run.log")):
        deck = log.with_suffix(".sp")
        seconds = log.stat().st_mtime - deck.stat().st_mtime if deck.is_file() else None
        rows.append((log.parent.parent.name, log.parent.name, seconds))
    if not rows:
        raise MeasureError(f"no bench run logs under {folder}")
    return rows


def measure(folder):
    rows = table(folder)
    print(f"{'bench':<10} {'point':<28} seconds of wall time, one ngspice thread each")
    for bench, point, seconds in rows:
        print(f"{bench:<10} {point:<28} {'no deck beside its log' if seconds is None else f'{seconds:.1f}'}")
    total = sum(seconds for _, _, seconds in rows if seconds is not None)
    print(f"total {total / 60:.1f} CPU minutes over {len(rows)} runs")


if __name__ == "__main__":
    main(measure)
