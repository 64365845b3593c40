#!/usr/bin/env python3
"""Wall and CPU time of each bench in a signoff output folder.

    bench_times.py watch OUT RECORD [--interval S]   keep RECORD while signoff runs into OUT
    bench_times.py OUT [RECORD]                      print each bench's runs, wall time and CPU time

signoff keeps no CPU time, so `watch` reads /proc every interval until it is stopped (SIGTERM). A
run is the process that signoff starts in a run folder (cwd or $SIGNOFF_DIR there) with every
process below it, and its CPU time is the most that the live processes of that tree held at any
one reading, each counting its own time and that of the children it has waited for. The time a
run spends after its last reading is lost, so each run may read up to one interval short.

The wall time of a run runs from the birth of its log where the file system keeps one, else from
its command file, which signoff writes while the run may still wait for a core.
"""

import argparse
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

CLOCK_TICK = os.sysconf("SC_CLK_TCK")


class TimesError(Exception):
    pass


# Runs in an output folder

def run_key(path, out):
    """The run folder that holds path, relative to out ('spec/BENCH/POINT', or the same below
    faults/NAME/run), its first folder for other work under out, or None outside out. out may be
    a list of spellings of the same folder."""
    for base in out if isinstance(out, (list, tuple)) else [out]:
        try:
            parts = Path(path).relative_to(base).parts
            break
        except ValueError:
            continue
    else:
        return None
    if not parts:
        return None
    if "spec" in parts:
        index = parts.index("spec")
        if len(parts) >= index + 3:
            return "/".join(parts[:index + 3])
    return parts[0]


def group_of(key):
    """The line that a run counts under: its bench, 'fault NAME BENCH', or other work by folder."""
    parts = key.split("/")
    if parts[0] == "spec" and len(parts) == 3:
        return parts[1]
    if parts[0] == "faults" and len(parts) >= 5 and parts[-3] == "spec":
        return f"fault {parts[1]} {parts[-2]}"
    return f"other: {parts[0]}"


def run_folders(out):
    """Every run folder under out/spec and out/faults/*/run/spec, by key."""
    out = Path(out)
    spec = out / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} is missing")
    bases = [spec] + sorted((out / "faults").glob("*/run/spec"))
    folders = {}
    for base in bases:
        for bench in sorted(path for path in base.iterdir() if path.is_dir()):
            for point in sorted(path for path in bench.iterdir() if path.is_dir()):
                folders[run_key(point, out)] = point
    return folders


# Wall time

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


# CPU time from /proc

def read_process(proc, pid):
    """(parent, start tick, CPU ticks with reaped children, cwd, $SIGNOFF_DIR) of a process, or
    None once it has gone."""
    folder = proc / pid
    try:
        stat = (folder / "stat").read_text()
        fields = stat[stat.rindex(")") + 2:].split()
        parent, start = int(fields[1]), int(fields[19])
        ticks = sum(int(fields[index]) for index in (11, 12, 13, 14))
    except (OSError, ValueError, IndexError):
        return None
    try:
        cwd = os.readlink(folder / "cwd")
    except OSError:
        cwd = None
    directory = None
    try:
        for entry in (folder / "environ").read_bytes().split(b"\0"):
            if entry.startswith(b"SIGNOFF_DIR="):
                directory = entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    except OSError:
        pass
    return parent, start, ticks, cwd, directory


def snapshot(proc, out):
    """CPU ticks of each run's process tree now: {(root pid, root start): (key, ticks)}."""
    processes = {}
    for entry in os.listdir(proc):
        if entry.isdigit() and (found := read_process(proc, entry)) is not None:
            processes[int(entry)] = found

    keys = {}

    def key_of(pid, depth=0):
        if pid in keys:
            return keys[pid]
        parent, _, _, cwd, directory = processes[pid]
        own = (run_key(directory, out) if directory else None) or (run_key(cwd, out) if cwd else None)
        if own is None and parent in processes and depth < 200:
            own = key_of(parent, depth + 1)
        keys[pid] = own
        return own

    roots = {}
    for pid in processes:
        key = key_of(pid)
        if key is None:
            continue
        root = pid
        while processes[root][0] in processes and key_of(processes[root][0]) == key:
            root = processes[root][0]
        roots[pid] = root

    totals = {}
    for pid, root in roots.items():
        mark = (root, processes[root][1])
        key, ticks = totals.get(mark, (keys[root], 0))
        totals[mark] = (key, ticks + processes[pid][2])
    return totals


def merge(record, totals):
    """Keep the largest reading of each run tree; True if the record changed."""
    changed = False
    for (pid, start), (key, ticks) in totals.items():
        name = f"{pid}:{start}"
        if name not in record or ticks > record[name]["ticks"]:
            record[name] = {"run": key, "ticks": ticks}
            changed = True
    return changed


def write_record(path, record):
    temporary = Path(f"{path}.new")
    temporary.write_text(json.dumps({"tick_hz": CLOCK_TICK, "trees": record}, indent=0, sort_keys=True))
    os.replace(temporary, path)


def watch(out, record_path, interval, proc=Path("/proc")):
    if not (proc / str(os.getpid()) / "stat").is_file():
        raise TimesError(f"{proc} shows no process of its own, so no CPU time can be read")
    out = list(dict.fromkeys([Path(out).absolute(), Path(out).resolve()]))
    record = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    signal.signal(signal.SIGINT, lambda *_: stop.append(True))
    write_record(record_path, record)
    while not stop:
        if merge(record, snapshot(proc, out)):
            write_record(record_path, record)
        time.sleep(interval)
    merge(record, snapshot(proc, out))
    write_record(record_path, record)


def read_record(path):
    """CPU seconds of each run key from a record that `watch` wrote."""
    try:
        data = json.loads(Path(path).read_text())
        tick, trees = data["tick_hz"], data["trees"]
        if not isinstance(tick, int) or tick <= 0 or not isinstance(trees, dict):
            raise ValueError("no tick_hz or trees")
        seconds = {}
        for tree in trees.values():
            ticks = tree["ticks"]
            if not isinstance(ticks, int) or ticks < 0 or not isinstance(tree["run"], str):
                raise ValueError(f"bad entry {tree}")
            seconds[tree["run"]] = seconds.get(tree["run"], 0.0) + ticks / tick
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TimesError(f"{path}: {error}") from None
    return seconds


# Report

def report(out, record_path=None):
    folders = run_folders(out)
    cpu = read_record(record_path) if record_path else None
    groups = {}
    queued = 0
    longest = None
    for key, folder in folders.items():
        found = run_seconds(folder)
        if found is None:
            raise TimesError(f"run {key} has no start or end mark")
        wall, born = found
        queued += not born
        line = groups.setdefault(group_of(key), {"runs": 0, "wall": 0.0, "cpu": 0.0})
        line["runs"] += 1
        line["wall"] += wall
        if cpu is not None:
            if key not in cpu:
                raise TimesError(f"run {key} has no CPU time in {record_path}; it ended before the first reading")
            line["cpu"] += cpu[key]
        measure = wall if cpu is None else cpu[key]
        if longest is None or measure > longest[1]:
            longest = (key, measure, wall)
    if cpu is not None:
        for key, seconds in cpu.items():
            if key not in folders:
                line = groups.setdefault(group_of(key), {"runs": 0, "wall": None, "cpu": 0.0})
                line["cpu"] += seconds

    lines = [f"{'bench':26} {'runs':>4} {'wall s':>8} {'CPU s':>8}"]
    total_wall = total_cpu = 0.0
    for name in sorted(groups, key=lambda name: (name.startswith("other"), name.startswith("fault"), name)):
        line = groups[name]
        wall = "" if line["wall"] is None else f"{line['wall']:.0f}"
        seconds = "" if cpu is None else f"{line['cpu']:.0f}"
        runs = line["runs"] or ""
        lines.append(f"{name:26} {runs:>4} {wall:>8} {seconds:>8}")
        total_wall += line["wall"] or 0.0
        total_cpu += line["cpu"]
    lines.append(f"{'all':26} {'':>4} {total_wall:8.0f} {'' if cpu is None else f'{total_cpu:.0f}':>8}")
    if longest is not None:
        kind = "wall" if cpu is None else "CPU"
        lines.append(f"longest run by {kind} time: {longest[0]}, {longest[2]:.0f} s wall"
                     + ("" if cpu is None else f", {longest[1]:.0f} s CPU"))
    if cpu is None:
        lines.append("note: no CPU record was given, so only wall time is shown")
    if queued:
        lines.append(f"note: {queued} of the runs are timed from their command file (their log has no birth time,"
                     " or one outside the run), so their wall time may include a wait for a core")
    return "\n".join(lines)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments[:1] == ["watch"]:
            parser = argparse.ArgumentParser(prog="bench_times.py watch")
            parser.add_argument("out")
            parser.add_argument("record")
            parser.add_argument("--interval", type=float, default=1.0)
            options = parser.parse_args(arguments[1:])
            if not options.interval > 0:
                raise TimesError("the interval must be positive")
            watch(options.out, options.record, options.interval)
            return
        if len(arguments) not in (1, 2):
            raise TimesError("usage: bench_times.py OUT [RECORD] | bench_times.py watch OUT RECORD [--interval S]")
        print(report(*arguments))
    except TimesError as error:
        sys.exit(f"bench_times: {error}")


if __name__ == "__main__":
    main()
