#!/usr/bin/env python3
"""Time of each bench in a signoff run folder, from the start and end of each of its single-thread runs.

signoff writes a run's command file while the run may still wait for a free core, and the run
creates its log when it starts. A run's time is therefore taken from the birth of its log where
the file system keeps one, and from its command file where it does not; the latter counts the
wait as well."""

import subprocess
import sys
from pathlib import Path


def birth_time(path):
    """Seconds since the epoch at which the file was created; None where the file system keeps none."""
    done = subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True)
    field = done.stdout.strip()
    if done.returncode or not field.isdigit() or int(field) == 0:
        return None
    return float(field)


def run_seconds(folder):
    """Seconds from the start of the run to the last write of its log, and whether the start is the
    log's birth; None when the command file or the log is missing."""
    for log in ("run.log", "command.log"):
        command, end = folder / f"{log}.cmd", folder / log
        if command.is_file() and end.is_file():
            queued, finished = command.stat().st_mtime, end.stat().st_mtime
            born = birth_time(end)
            # A birth outside the run's span (a copied folder) marks no start of this run.
            if born is not None and queued - 1 <= born <= finished:
                return finished - max(born, queued), True
            return finished - queued, False
    return None


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py SIGNOFF_OUT_FOLDER")
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_times: {spec} is missing")
    total = 0.0
    queued = 0
    print("bench      runs   seconds  (wall time of one-thread runs, one core each)")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        found = [run_seconds(point) for point in sorted(bench.iterdir()) if point.is_dir()]
        if None in found:
            sys.exit(f"bench_times: a run of {bench.name} has no start or end mark")
        seconds = sum(time for time, _ in found)
        queued += sum(1 for _, born in found if not born)
        total += seconds
        print(f"{bench.name:10} {len(found):4} {seconds:9.0f}")
    print(f"{'all':10} {'':4} {total:9.0f}")
    if queued:
        print(f"note: {queued} of the runs are timed from their command file (their log has no birth time, or one"
              " outside the run), so their time may include a wait for a core")


if __name__ == "__main__":
    main()
