import os
import subprocess
import sys

from test_measure import SCRIPTS


def make_run(folder, log, seconds):
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("cd x && ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    start = 1_700_000_000
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (start + seconds, start + seconds))


def times(folder):
    return subprocess.run([sys.executable, str(SCRIPTS / "bench_times.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)


def rows(result):
    assert result.returncode == 0, result.stderr
    return {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[1:]}


def test_sums_each_bench(tmp_path):
    make_run(tmp_path / "spec" / "ring" / "tt_temp_-40", "run.log", 300)
    make_run(tmp_path / "spec" / "ring" / "tt_temp_125", "run.log", 120)
    make_run(tmp_path / "spec" / "loop" / "tt", "command.log", 900)
    found = rows(times(tmp_path))
    assert found["ring"] == ["2", "420"]
    assert found["loop"] == ["1", "900"]
    assert found["all"] == ["1320"]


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
        assert 95 <= seconds <= 102 and "note:" not in result.stdout
    else:
        assert seconds == 400 and "may include a wait" in result.stdout


def test_birth_outside_the_run_is_not_its_start(tmp_path):
    # utime moves both marks to 2023, long before the log's birth now: the command file counts.
    make_run(tmp_path / "spec" / "stage" / "tt_temp_-40", "run.log", 50)
    result = times(tmp_path)
    assert rows(result)["stage"] == ["1", "50"]
    assert "note: 1 of the runs are timed from their command file" in result.stdout
