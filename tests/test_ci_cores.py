import subprocess
import sys

import pytest

from test_measure import SCRIPTS

sys.path.insert(0, str(SCRIPTS))
import ci_cores  # noqa: E402


def group_v2(root, path, limit):
    folder = root.joinpath(*path.strip("/").split("/")) if path.strip("/") else root
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cpu.max").write_text(limit + "\n")


def group_v1(root, path, quota, period=100000):
    folder = root / "cpu"
    folder = folder.joinpath(*path.strip("/").split("/")) if path.strip("/") else folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cpu.cfs_quota_us").write_text(f"{quota}\n")
    (folder / "cpu.cfs_period_us").write_text(f"{period}\n")


def test_v2_quota_of_two_cores(tmp_path):
    group_v2(tmp_path, "/", "max 100000")
    group_v2(tmp_path, "/ci", "200000 100000")
    (tmp_path / "cgroup").write_text("0::/ci\n")
    assert ci_cores.quota_cores(tmp_path / "cgroup", tmp_path) == 2
    assert ci_cores.cores(8, 2) == 2


def test_v2_without_quota(tmp_path):
    group_v2(tmp_path, "/ci", "max 100000")
    (tmp_path / "cgroup").write_text("0::/ci\n")
    assert ci_cores.quota_cores(tmp_path / "cgroup", tmp_path) is None
    assert ci_cores.cores(8, None) == 8


def test_v1_quota_on_the_parent_rounds_up(tmp_path):
    group_v1(tmp_path, "/", -1)
    group_v1(tmp_path, "/jobs", 150000)
    group_v1(tmp_path, "/jobs/ci", -1)
    (tmp_path / "cgroup").write_text("4:memory:/jobs/ci\n1:cpu:/jobs/ci\n")
    assert ci_cores.quota_cores(tmp_path / "cgroup", tmp_path) == 1.5
    assert ci_cores.cores(8, 1.5) == 2


@pytest.mark.parametrize("outer, inner", [(400000, 200000), (200000, 400000)])
def test_least_quota_wins_in_both_orders(tmp_path, outer, inner):
    group_v1(tmp_path, "/jobs", outer)
    group_v1(tmp_path, "/jobs/ci", inner)
    (tmp_path / "cgroup").write_text("1:cpu:/jobs/ci\n")
    assert ci_cores.quota_cores(tmp_path / "cgroup", tmp_path) == 2


def test_quota_never_raises_the_visible_cpus_and_leaves_one():
    assert ci_cores.cores(2, 6) == 2
    assert ci_cores.cores(8, 0.5) == 1
    with pytest.raises(ValueError):
        ci_cores.cores(0, None)


def test_garbled_inputs_fail(tmp_path):
    group_v2(tmp_path, "/ci", "lots")
    (tmp_path / "cgroup").write_text("0::/ci\n")
    with pytest.raises(ValueError):
        ci_cores.quota_cores(tmp_path / "cgroup", tmp_path)
    (tmp_path / "cgroup").write_text("no colons here\n")
    with pytest.raises(ValueError):
        ci_cores.quota_cores(tmp_path / "cgroup", tmp_path)


def test_command_prints_one_number(tmp_path):
    group_v2(tmp_path, "/ci", "100000 100000")
    (tmp_path / "cgroup").write_text("0::/ci\n")
    done = subprocess.run([sys.executable, str(SCRIPTS / "ci_cores.py"), str(tmp_path), str(tmp_path / "cgroup")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and done.stdout.strip() == "1"
    (tmp_path / "cgroup").write_text("0:garbled\n")
    done = subprocess.run([sys.executable, str(SCRIPTS / "ci_cores.py"), str(tmp_path), str(tmp_path / "cgroup")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "ci_cores" in done.stderr
