import sys
from collections import defaultdict
from pathlib import Path

# (started, finished) of a deck's run and of a command bench's run. signoff writes the first as the run
# starts, and the run writes the second until it ends, so their modification times bound the run.
LOGS = (("run.log.cmd", "run.log"), ("command.log.cmd", "command.log"))


class RecordError(Exception):
    pass


def run_time(folder, started, finished):
    command, log = folder / started, folder / finished
    if not log.is_file():
        raise RecordError(f"{folder}: {started} has no {finished} beside it, so the run never finished")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise RecordError(f"{folder}: {finished} is older than {started}")
    return seconds


def bench_of(relative):
    """The bench a run folder belongs to: spec/BENCH/CORNER, or faults/NAME/..., or the first folder."""
    parts = relative.parts
    if len(parts) >= 3 and parts[0] == "spec":
        return parts[1]
    if len(parts) >= 2 and parts[0] == "faults":
        return f"fault {parts[1]}"
    return parts[0]


def collect(root):
    root = Path(root)
    configurations = sorted(path for path in root.iterdir() if path.is_dir()) if root.is_dir() else []
    if not configurations:
        raise RecordError(f"{root} holds no finished signoff run")
    table = defaultdict(lambda: [0, 0.0])
    for configuration in configurations:
        for started, finished in LOGS:
            for command in sorted(configuration.rglob(started)):
                folder = command.parent
                key = (configuration.name, bench_of(folder.relative_to(configuration)))
                table[key][0] += 1
                table[key][1] += run_time(folder, started, finished)
    if not table:
        raise RecordError(f"{root} holds no run folder")
    return dict(table)


def report(table):
    lines = ["| Configuration | Bench | Runs | Seconds |", "|---|---|---|---|"]
    totals = defaultdict(lambda: [0, 0.0])
    for (configuration, bench), (runs, seconds) in sorted(table.items()):
        lines.append(f"| {configuration} | {bench} | {runs} | {seconds:.0f} |")
        totals[configuration][0] += runs
        totals[configuration][1] += seconds
    for configuration, (runs, seconds) in sorted(totals.items()):
        lines.append(f"| {configuration} | all | {runs} | {seconds:.0f} |")
    runs = sum(value[0] for value in totals.values())
    seconds = sum(value[1] for value in totals.values())
    lines.append(f"| all | all | {runs} | {seconds:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0]) if argv else Path("build/signoff")
    try:
        print(report(collect(root)))
    except (RecordError, OSError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
