from . import MeasureError
from .run import main


def table(folder):
    """Seconds of each ngspice run under a signoff output folder, by bench and point.

    signoff writes a run's deck (a command bench's command line) just before the run starts, and
    the run writes its log to its end, so the two files' times bound the run.
    """
    rows = []
    starts = {"run.log": "run.sp", "command.log": "command.log.cmd"}
    for log in sorted(folder.glob("**/spec/*/*/*.log")):
        if log.name not in starts:
            continue
        start = log.parent / starts[log.name]
        seconds = log.stat().st_mtime - start.stat().st_mtime if start.is_file() else None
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
