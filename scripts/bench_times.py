#!/usr/bin/env python3
"""Time of each bench in a signoff run folder, from the start and end of each of its single-thread runs."""

import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the run's command file to the last write of its log; None when either is missing."""
    for log in ("run.log", "command.log"):
        start, end = folder / f"{log}.cmd", folder / log
        if start.is_file() and end.is_file():
            return end.stat().st_mtime - start.stat().st_mtime
    return None


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py SIGNOFF_OUT_FOLDER")
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_times: {spec} is missing")
    total = 0.0
    print("bench      runs   seconds  (wall time of one-thread runs, one core each)")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times = [run_seconds(point) for point in sorted(bench.iterdir()) if point.is_dir()]
        if None in times:
            sys.exit(f"bench_times: a run of {bench.name} has no start or end mark")
        total += sum(times)
        print(f"{bench.name:10} {len(times):4} {sum(times):9.0f}")
    print(f"{'all':10} {'':4} {total:9.0f}")


if __name__ == "__main__":
    main()
