import json
import os
import signal
import subprocess
import sys
import time

import pytest

from test_measure import SCRIPTS

sys.path.insert(0, str(SCRIPTS))
import bench_times  # noqa: E402

BURN = "import time\nwhile time.process_time() < {0}: pass\ntime.sleep({1})\n"


def make_run(folder, log, seconds):
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("cd x && ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    start = 1_700_000_000
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (start + seconds, start + seconds))


def write_record(path, trees, tick=100):
    path.write_text(json.dumps({"tick_hz": tick, "trees": {
        f"{number}:1": {"run": run, "ticks": ticks} for number, (run, ticks) in enumerate(trees)}}))


def times(*arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / "bench_times.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def rows(result):
    assert result.returncode == 0, result.stderr
    return {line[:26].strip(): line[26:].split() for line in result.stdout.splitlines()[1:]
            if not line.startswith(("note:", "longest run"))}


# Wall time

def test_sums_each_bench(tmp_path):
    make_run(tmp_path / "spec" / "ring" / "tt_temp_-40", "run.log", 300)
    make_run(tmp_path / "spec" / "ring" / "tt_temp_125", "run.log", 120)
    make_run(tmp_path / "spec" / "loop" / "tt", "command.log", 900)
    result = times(tmp_path)
    found = rows(result)
    assert found["ring"] == ["2", "420"]
    assert found["loop"] == ["1", "900"]
    assert found["all"] == ["1320"]
    assert "no CPU record" in result.stdout
    assert "longest run by wall time: spec/loop/tt, 900 s wall" in result.stdout


def test_run_without_end_fails(tmp_path):
    make_run(tmp_path / "spec" / "stage" / "tt", "run.log", 10)
    (tmp_path / "spec" / "stage" / "tt" / "run.log").unlink()
    result = times(tmp_path)
    assert result.returncode != 0 and "stage" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = times(tmp_path / "nowhere")
    assert result.returncode != 0 and "missing" in result.stderr


def test_counts_from_the_birth_of_the_log(tmp_path):
    # The command file is written 300 s before the run starts; the log is born now and last
    # written 100 s later, so the run took 100 s where the file system keeps birth times.
    folder = tmp_path / "spec" / "ring" / "tt_temp_27"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd x && ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    now = int(os.stat(folder / "run.log").st_mtime)
    os.utime(folder / "run.log.cmd", (now - 300, now - 300))
    os.utime(folder / "run.log", (now + 100, now + 100))
    born = subprocess.run(["stat", "-c", "%W", str(folder / "run.log")], capture_output=True, text=True).stdout.strip()
    result = times(tmp_path)
    seconds = int(rows(result)["ring"][1])
    if born.isdigit() and int(born) > 0:
        assert 95 <= seconds <= 102 and "may include a wait" not in result.stdout
    else:
        assert seconds == 400 and "may include a wait" in result.stdout


def test_birth_outside_the_run_is_not_its_start(tmp_path):
    # utime moves both marks to 2023, long before the log's birth now: the command file counts.
    make_run(tmp_path / "spec" / "stage" / "tt_temp_-40", "run.log", 50)
    result = times(tmp_path)
    assert rows(result)["stage"] == ["1", "50"]
    assert "note: 1 of the runs are timed from their command file" in result.stdout


# CPU time from a record

def test_cpu_time_of_each_bench_and_fault(tmp_path):
    out = tmp_path / "out"
    make_run(out / "spec" / "ring" / "tt_temp_-40", "run.log", 300)
    make_run(out / "spec" / "ring" / "tt_temp_125", "run.log", 120)
    make_run(out / "spec" / "loop" / "tt", "command.log", 900)
    make_run(out / "faults" / "cp_source" / "run" / "spec" / "pfd" / "tt", "run.log", 40)
    record = tmp_path / "record.json"
    # the loop run had two trees (its command and a later one), and lvs ran outside spec
    write_record(record, [("spec/ring/tt_temp_-40", 29000), ("spec/ring/tt_temp_125", 11500),
                          ("spec/loop/tt", 80000), ("spec/loop/tt", 4000),
                          ("faults/cp_source/run/spec/pfd/tt", 3800), ("lvs", 1200)])
    result = times(out, record)
    found = rows(result)
    assert found["ring"] == ["2", "420", "405"]
    assert found["loop"] == ["1", "900", "840"]
    assert found["fault cp_source pfd"] == ["1", "40", "38"]
    assert found["other: lvs"] == ["12"]
    assert found["all"] == ["1360", "1295"]
    assert "longest run by CPU time: spec/loop/tt, 900 s wall, 840 s CPU" in result.stdout


def test_tick_rate_is_read(tmp_path):
    make_run(tmp_path / "out" / "spec" / "stage" / "tt", "run.log", 20)
    write_record(tmp_path / "record.json", [("spec/stage/tt", 2500)], tick=250)
    assert rows(times(tmp_path / "out", tmp_path / "record.json"))["stage"] == ["1", "20", "10"]


def test_run_missing_from_record_fails(tmp_path):
    make_run(tmp_path / "out" / "spec" / "stage" / "tt", "run.log", 20)
    make_run(tmp_path / "out" / "spec" / "stage" / "ss", "run.log", 20)
    write_record(tmp_path / "record.json", [("spec/stage/tt", 2000)])
    result = times(tmp_path / "out", tmp_path / "record.json")
    assert result.returncode != 0 and "spec/stage/ss" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    "{}",
    '{"tick_hz": 100}',
    '{"tick_hz": 0, "trees": {}}',
    '{"tick_hz": 100, "trees": {"1:1": {"run": "spec/stage/tt", "ticks": -5}}}',
    '{"tick_hz": 100, "trees": {"1:1": {"run": "spec/stage/tt"}}}',
    '{"tick_hz": 100, "trees": {"1:1": {"run": "spec/stage/tt", "ticks": "20"}}}',
])
def test_garbled_record_fails(tmp_path, text):
    make_run(tmp_path / "out" / "spec" / "stage" / "tt", "run.log", 20)
    (tmp_path / "record.json").write_text(text)
    result = times(tmp_path / "out", tmp_path / "record.json")
    assert result.returncode != 0 and "bench_times:" in result.stderr


def test_missing_record_fails(tmp_path):
    make_run(tmp_path / "out" / "spec" / "stage" / "tt", "run.log", 20)
    assert times(tmp_path / "out", tmp_path / "none.json").returncode != 0


# Reading /proc

def fake_process(proc, pid, parent, start, utime, stime, cutime, cstime, cwd=None, directory=None, comm="x"):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    fields = ["S", parent] + [0] * 9 + [utime, stime, cutime, cstime] + [20, 0, 1, 0, start] + [0] * 10
    (folder / "stat").write_text(f"{pid} ({comm}) " + " ".join(map(str, fields)) + "\n")
    environment = b"PATH=/bin\0HOME=/root\0"
    if directory is not None:
        environment += f"SIGNOFF_DIR={directory}\0".encode()
    (folder / "environ").write_bytes(environment)
    if cwd is not None:
        os.symlink(cwd, folder / "cwd")


def test_snapshot_attributes_trees(tmp_path):
    proc, out = tmp_path / "proc", tmp_path / "out"
    fake_process(proc, 1, 0, 1, 5, 5, 900, 100)
    fake_process(proc, 100, 1, 50, 30, 2, 5000, 10, cwd="/project", comm="signoff run (x)")
    # a deck run: ngspice started by signoff in its run folder
    fake_process(proc, 200, 100, 60, 700, 20, 0, 0, cwd=out / "spec" / "ring" / "tt_temp_-40")
    # a command run: a shell in the project root with SIGNOFF_DIR, whose children work elsewhere
    fake_process(proc, 300, 100, 70, 1, 1, 400, 20, cwd="/project", directory=out / "spec" / "model" / "tt")
    fake_process(proc, 301, 300, 80, 250, 10, 30, 0, cwd="/project/blocks")
    fake_process(proc, 302, 301, 90, 120, 0, 0, 0, cwd=out / "spec" / "model" / "tt" / "ring")
    # a fault's own signoff in a copy, and its run below the output folder
    fake_process(proc, 400, 100, 95, 10, 0, 0, 0, cwd="/var/tmp/copy")
    fake_process(proc, 401, 400, 96, 55, 5, 0, 0, cwd=out / "faults" / "cp" / "run" / "spec" / "pfd" / "tt")
    # something else on the machine
    fake_process(proc, 500, 1, 99, 4000, 0, 0, 0, cwd="/home")

    totals = bench_times.snapshot(proc, out)
    assert totals == {
        (200, 60): ("spec/ring/tt_temp_-40", 720),
        (300, 70): ("spec/model/tt", 422 + 290 + 120),
        (401, 96): ("faults/cp/run/spec/pfd/tt", 60),
    }


def test_snapshot_skips_a_process_gone_midway(tmp_path):
    proc, out = tmp_path / "proc", tmp_path / "out"
    fake_process(proc, 200, 1, 60, 700, 20, 0, 0, cwd=out / "spec" / "ring" / "tt")
    (proc / "201").mkdir(parents=True)
    assert bench_times.snapshot(proc, out) == {(200, 60): ("spec/ring/tt", 720)}


@pytest.mark.parametrize("readings", [(500, 800), (800, 500)])
def test_merge_keeps_the_largest_reading(readings):
    record = {}
    for ticks in readings:
        bench_times.merge(record, {(7, 3): ("spec/ring/tt", ticks)})
    assert record == {"7:3": {"run": "spec/ring/tt", "ticks": 800}}


def test_run_keys():
    out = "/w/build/signoff/ambraq"
    assert bench_times.run_key(f"{out}/spec/ring/tt_temp_-40/sub", out) == "spec/ring/tt_temp_-40"
    assert bench_times.run_key(f"{out}/faults/f/run/spec/pfd/tt", out) == "faults/f/run/spec/pfd/tt"
    assert bench_times.run_key(f"{out}/lvs/ring", out) == "lvs"
    assert bench_times.run_key("/w/build/signoff/ring/spec/ring/tt", out) is None
    assert bench_times.run_key(out, out) is None


def test_watch_counts_live_processes(tmp_path):
    out = tmp_path / "out"
    deck = out / "spec" / "deck" / "tt"
    deck.mkdir(parents=True)
    record = tmp_path / "record.json"
    watcher = subprocess.Popen([sys.executable, str(SCRIPTS / "bench_times.py"), "watch", str(out), str(record),
                                "--interval", "0.05"])
    try:
        time.sleep(0.5)
        # a deck run burning 0.6 s in its folder, and a command run whose child burns 0.3 s and is
        # reaped by the shell, which then waits
        first = subprocess.Popen([sys.executable, "-c", BURN.format(0.6, 0.4)], cwd=deck)
        environment = dict(os.environ, SIGNOFF_DIR=str(out / "spec" / "command" / "tt"))
        second = subprocess.Popen(["sh", "-c", f"{sys.executable} -c '{BURN.format(0.3, 0)}'; sleep 0.4"],
                                  cwd=tmp_path, env=environment)
        assert first.wait(timeout=30) == 0 and second.wait(timeout=30) == 0
        time.sleep(0.2)
    finally:
        watcher.send_signal(signal.SIGTERM)
        assert watcher.wait(timeout=30) == 0
    seconds = bench_times.read_record(record)
    assert set(seconds) == {"spec/deck/tt", "spec/command/tt"}
    assert 0.55 <= seconds["spec/deck/tt"] <= 0.8
    assert 0.27 <= seconds["spec/command/tt"] <= 0.5


def test_watch_bad_interval_fails(tmp_path):
    result = times("watch", tmp_path, tmp_path / "record.json", "--interval", "0")
    assert result.returncode != 0 and "interval" in result.stderr


@pytest.mark.parametrize("first, second, longest", [(1000, 2000, "spec/stage/tt"), (2000, 1000, "spec/stage/ss")])
def test_longest_run_by_cpu_in_either_order(tmp_path, first, second, longest):
    # wall times run the other way, so a longest taken by wall time names the other run
    make_run(tmp_path / "out" / "spec" / "stage" / "ss", "run.log", second // 50)
    make_run(tmp_path / "out" / "spec" / "stage" / "tt", "run.log", first // 50)
    write_record(tmp_path / "record.json", [("spec/stage/ss", first), ("spec/stage/tt", second)])
    result = times(tmp_path / "out", tmp_path / "record.json")
    assert f"longest run by CPU time: {longest}," in result.stdout
