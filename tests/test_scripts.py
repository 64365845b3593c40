import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import CASES, F_REF, SCRIPTS, T_REF, clock_wave

ROOT = SCRIPTS.parent
STEP = 20e-12
SETTLED = [-37e-12, 5e-12, 5e-12, 5e-12, 5e-12, 5e-12, 5e-12, 5e-12, 5e-12, 23e-12]


def run(script, folder=None, arguments=(), vdd="1.2"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPTS / script), *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        values[name] = float(number)
    return values


# Closed-loop record

def write_loop(path, cycles=30, settled=SETTLED, drop=None, vectors=4, cut=False, slow_end=1.0):
    """ref at 50 MHz, div starting 1.2 ns late and halving, ph0 at 500 MHz with a -40 dBc spur.

    ph0 runs 1% slow and with five times the modulation before 150 ns, and
    its falling edges carry a duty modulation of their own, so a figure
    taken from the wrong part or the wrong edge is off. With cut, one more
    ref edge ends the record 100 ps after it, and its div edge (500 ps late)
    falls outside. slow_end stretches the ph0 period over the last ten cycles.
    """
    end = cycles * T_REF
    ref = 5e-9 + T_REF * np.arange(cycles)
    error = 1.2e-9 * 0.5 ** np.arange(cycles)
    error[-len(settled):] = settled
    if cut:
        ref = np.append(ref, ref[-1] + T_REF)
        error = np.append(error, 500e-12)
        end = ref[-1] + 100e-12
    time = np.arange(0, end + STEP / 2, STEP)
    div = ref + error
    if drop is not None:
        div = np.delete(div, drop)

    ideal = [1e-9]
    while ideal[-1] < end:
        scale = 1.01 if ideal[-1] < 100e-9 else slow_end if ideal[-1] >= ref[-11] else 1.0
        ideal.append(ideal[-1] + 2e-9 * scale)
    ideal = np.array(ideal)
    early = np.where(ideal < 150e-9, 5.0, 1.0)
    ph0 = ideal + early * 0.02 / (2 * np.pi * 500e6) * np.sin(2 * np.pi * F_REF * ideal + 0.3)
    ph0 = ph0[ph0 < end - 1.5e-9]
    ph0_fall = ph0 + 1e-9 + 20e-12 * np.sin(2 * np.pi * F_REF * ph0 + 1.0)

    columns = [
        clock_wave(time, ref, T_REF),
        clock_wave(time, div, T_REF),
        clock_wave(time, ph0, 2e-9, falling=ph0_fall),
        0.6 + 0.05 * np.exp(-time / 100e-9),
    ][:vectors]
    data = np.empty((time.size, 2 * len(columns)))
    for k, column in enumerate(columns):
        data[:, 2 * k] = time
        data[:, 2 * k + 1] = column
    np.savetxt(path, data, fmt="%.8e")


@pytest.fixture(scope="module")
def loop_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    write_loop(folder / "loop.dat")
    return folder


def test_loop_known_answers(loop_folder):
    values = figures(run("loop_measure.py", loop_folder))
    assert values["start_error_ps"] == pytest.approx(1200, abs=0.01)
    assert values["phase_error_ps"] == pytest.approx(37, abs=0.01)
    assert values["phase_offset_ps"] == pytest.approx(1e12 * np.mean(SETTLED), abs=0.01)
    assert values["settle_drift_ps"] == pytest.approx(12.0, abs=0.01)
    assert values["spur_dbc"] == pytest.approx(-40, abs=0.1)
    assert values["freq_mhz"] == pytest.approx(500, abs=0.05)
    assert values["cycles"] == 30


@pytest.mark.parametrize("settled, worst", [
    (SETTLED[::-1], 37),
    ([41e-12] + [0.0] * 8 + [-30e-12], 41),
    ([-30e-12] + [0.0] * 8 + [41e-12], 41),
])
def test_loop_worst_in_either_order(tmp_path, settled, worst):
    write_loop(tmp_path / "loop.dat", settled=settled)
    assert figures(run("loop_measure.py", tmp_path))["phase_error_ps"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("settled, drift", [
    (SETTLED[::-1], 12.0),
    (list(np.linspace(45e-12, -45e-12, 10)), 50.0),
    (list(np.linspace(-45e-12, 45e-12, 10)), 50.0),
])
def test_loop_drift_in_either_order(tmp_path, settled, drift):
    # an error sweeping through zero stays within the 50 ps of the worst but drifts
    write_loop(tmp_path / "loop.dat", settled=settled)
    assert figures(run("loop_measure.py", tmp_path))["settle_drift_ps"] == pytest.approx(drift, abs=0.01)


def test_loop_edge_at_record_end_left_out(tmp_path):
    write_loop(tmp_path / "loop.dat", cut=True)
    values = figures(run("loop_measure.py", tmp_path))
    assert values["phase_error_ps"] == pytest.approx(37, abs=0.01)
    assert values["cycles"] == 31


def test_loop_frequency_from_last_ten_cycles(tmp_path):
    write_loop(tmp_path / "loop.dat", slow_end=1.001)
    values = figures(run("loop_measure.py", tmp_path))
    assert values["freq_mhz"] == pytest.approx(500 / 1.001, abs=0.02)


def test_loop_start_error_is_first_matched_edge(tmp_path):
    # the first div edge is gone, so the second ref edge (600 ps) starts the count
    write_loop(tmp_path / "loop.dat", drop=0)
    assert figures(run("loop_measure.py", tmp_path))["start_error_ps"] == pytest.approx(600, abs=0.01)


def test_loop_unlocked_edge_fails(tmp_path):
    write_loop(tmp_path / "loop.dat", drop=25)
    result = run("loop_measure.py", tmp_path)
    assert result.returncode != 0
    assert "no div edge" in result.stderr


def test_loop_short_record_fails(tmp_path):
    write_loop(tmp_path / "loop.dat", cycles=15, settled=SETTLED)
    result = run("loop_measure.py", tmp_path)
    assert result.returncode != 0
    assert "whole reference cycles" in result.stderr


def test_loop_wrong_vector_count_fails(tmp_path):
    write_loop(tmp_path / "loop.dat", vectors=3)
    result = run("loop_measure.py", tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr


def test_loop_garbled_or_missing_fails(tmp_path):
    result = run("loop_measure.py", tmp_path)
    assert result.returncode != 0 and "not found" in result.stderr
    (tmp_path / "loop.dat").write_text(" 0 0 0 0 0 0 0 0\n 1e-9 0 1e-9 0 1e-9 ** 1e-9 0\n")
    result = run("loop_measure.py", tmp_path)
    assert result.returncode != 0 and "not a number" in result.stderr
    assert run("loop_measure.py", None).returncode != 0


# Plots

def check_png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000


WINDOW_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vctrl_load_ff = 2.600000e+01
vhi_trip_v = 7.518000e-01
vlo_trip_v = 3.506000e-01
preset_v = 5.497000e-01
"""


def test_plot_tuning(tmp_path):
    image = tmp_path / "tuning.png"
    (tmp_path / "window.log").write_text(WINDOW_LOG)
    result = run("plot_tuning.py", arguments=[CASES / "ring_bands_tt.txt", tmp_path / "window.log", image,
                                              "ring_curves and window benches, tt"])
    assert result.returncode == 0, result.stderr
    check_png(image)


def test_window_edges_known_answer(tmp_path):
    sys.path.insert(0, str(SCRIPTS))
    import plot_tuning
    (tmp_path / "window.log").write_text(WINDOW_LOG)
    assert plot_tuning.window_edges(tmp_path / "window.log") == (0.3506, 0.7518)


@pytest.mark.parametrize("text, message", [
    (WINDOW_LOG.replace("vlo_trip_v = 3.506000e-01\n", ""), "no vlo_trip_v"),
    (WINDOW_LOG.replace("vhi_trip_v = 7.518000e-01\n", ""), "no vhi_trip_v"),
    (WINDOW_LOG.replace("3.506000e-01", "7.9e-01"), "no window"),
    (WINDOW_LOG.replace("3.506000e-01", "nan"), "no vlo_trip_v"),
    (WINDOW_LOG.replace("3.506000e-01", "3.5O6e-01"), "no number"),
    (WINDOW_LOG + "vhi_trip_v = 7.6e-01\n", "printed twice"),
    (WINDOW_LOG.replace("3.506000e-01", "2.0e-01"), "outside the swept"),
    ("", "no vlo_trip_v"),
])
def test_plot_tuning_bad_window_fails(tmp_path, text, message):
    (tmp_path / "window.log").write_text(text)
    result = run("plot_tuning.py", arguments=[CASES / "ring_bands_tt.txt", tmp_path / "window.log",
                                              tmp_path / "out.png", "caption"])
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_plot_lock(loop_folder, tmp_path):
    image = tmp_path / "lock.png"
    result = run("plot_lock.py", arguments=[loop_folder / "loop.dat", image, "loop bench, tt"])
    assert result.returncode == 0, result.stderr
    check_png(image)


@pytest.mark.parametrize("script", ["plot_tuning.py", "plot_lock.py"])
def test_plot_bad_input_fails(tmp_path, script):
    (tmp_path / "window.log").write_text(WINDOW_LOG)
    assert run(script, arguments=[tmp_path / "none", tmp_path / "out.png"]).returncode != 0
    assert run(script, arguments=[tmp_path / "out.png"]).returncode != 0
    assert run(script, arguments=[tmp_path / "none", tmp_path / "out.png", "caption"]).returncode != 0
    if script == "plot_tuning.py":
        assert run(script, arguments=[tmp_path / "none", tmp_path / "window.log", tmp_path / "out.png",
                                      "caption"]).returncode != 0
    assert not (tmp_path / "out.png").exists()


