"""The substrate-tie check of layout/ring.py (LU.b for each part of N+Activ): the drawn ring passes
it, and a copy with the planted bug tests/faults/ring_tail_tie_removed.patch fails it."""
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def draw(folder):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a python with the klayout module"
    return subprocess.run([python, "layout/ring.py", "ring.gds"], cwd=folder,
                          capture_output=True, text=True)


def copy(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout/ring.py", tmp_path / "layout/ring.py")
    return tmp_path


def test_ring_ties_reach_every_part(tmp_path):
    run = draw(copy(tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "tie:" not in run.stdout
    assert "0 parts of N+Activ beyond the substrate ties' reach" in run.stdout


def test_tail_tie_removed_fails(tmp_path):
    folder = copy(tmp_path)
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/ring_tail_tie_removed.patch")],
                           cwd=folder, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    run = draw(folder)
    assert run.returncode == 1, run.stdout + run.stderr
    far = [line for line in run.stdout.splitlines() if line.startswith("tie: ")]
    # one part in the middle of each of the four stages' tails
    assert len(far) == 4, run.stdout
    assert all("20.2" in line and "22.2" in line for line in far), run.stdout
