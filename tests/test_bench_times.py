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
