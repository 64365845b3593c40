import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import duty_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 2e-9


# Search, against the rule of ambraq_duty_trim

def search(offset_lsb, threshold=0.5):
    """Run the search on a buffer whose mean is threshold + (value - 32 + offset_lsb) LSB."""
    lsb = 0.002 * VDD
    value = duty_measure.MIDDLE
    steps = []
    for index in range(duty_measure.BITS + 1):
        mean = threshold * VDD + (value - duty_measure.MIDDLE + offset_lsb) * lsb
        hi = mean > threshold * VDD
        steps.append({"index": index, "value": [value] * 4, "mean": [mean] * 4, "supply": VDD, "hi": [hi] * 4})
        if index < duty_measure.BITS:
            bit = duty_measure.BITS - 1 - index
            value = duty_measure.next_value(value, bit, hi)
            if bit == 0:
                value = duty_measure.final_value(value)[0]
    return steps


@pytest.mark.parametrize("offset, expected", [(0.5, 31), (-0.5, 32), (-10.5, 42), (7.5, 24), (-20.3, 52)])
def test_search_ends_below_the_turn(offset, expected):
    # The search keeps every bit that leaves the duty low, so it ends one value under the turn.
    values, limits = duty_measure.replay(search(offset), [0.5] * 4)
    assert values == [expected] * 4
    assert limits == [False] * 4


@pytest.mark.parametrize("offset, expected", [(40, 1), (-40, 63)])
def test_search_at_either_limit(offset, expected):
    values, limits = duty_measure.replay(search(offset), [0.5] * 4)
    assert values == [expected] * 4
    assert limits == [True] * 4


def test_first_decisions_by_hand():
    assert duty_measure.next_value(32, 5, True) == 16
    assert duty_measure.next_value(32, 5, False) == 48
    assert duty_measure.next_value(48, 4, True) == 40
    assert duty_measure.next_value(33, 0, True) == 32
    assert duty_measure.final_value(0) == (1, True)
    assert duty_measure.final_value(2) == (2, False)


def test_trim_code_sign_and_magnitude():
    assert duty_measure.trim_code(32) == 0
    assert duty_measure.trim_code(40) == 8
    assert duty_measure.trim_code(24) == 32 + 8
    assert duty_measure.trim_code(1) == 32 + 31


def test_wrong_decision_fails():
    steps = search(-3.5)
    steps[2]["hi"] = [not flag for flag in steps[2]["hi"]]
    with pytest.raises(MeasureError):
        duty_measure.replay(steps, [0.5] * 4)


def test_wrong_value_fails():
    steps = search(-3.5)
    steps[4]["value"][2] += 1
    with pytest.raises(MeasureError, match="ph180"):
        duty_measure.replay(steps, [0.5] * 4)


def test_decision_against_each_own_threshold():
    # The same means read high against a low threshold and low against a high one.
    steps = search(0.5, threshold=0.5)
    with pytest.raises(MeasureError):
        duty_measure.replay(steps, [0.5, 0.5, 0.52, 0.5])


# Duty from crossings

def duty_wave(time, duty, period=PERIOD, rise=60e-12):
    where = np.mod(time + period / 4, period) - period / 4
    up = np.clip((where + rise / 2) / rise, 0, 1)
    down = np.clip((where - duty * period + rise / 2) / rise, 0, 1)
    return VDD * (up - down)


@pytest.mark.parametrize("duty", [0.5, 0.487, 0.515])
def test_duty_known(duty):
    time = np.linspace(0, 10 * PERIOD, 4001)
    assert duty_measure.duty_pct(time, duty_wave(time, duty), VDD, 4.1 * PERIOD, 9.6 * PERIOD) == pytest.approx(
        100 * duty, abs=0.02)


@pytest.mark.parametrize("start, end, expected", [(4.1, 9.6, 52), (0.1, 4.05, 30)])
def test_duty_only_inside_its_window(start, end, expected):
    time = np.linspace(0, 10 * PERIOD, 4001)
    wave = np.where(time < 4 * PERIOD, duty_wave(time, 0.3), duty_wave(time, 0.52))
    assert duty_measure.duty_pct(time, wave, VDD, start * PERIOD, end * PERIOD) == pytest.approx(expected, abs=0.02)


def test_duty_inverted_phase_reads_the_other_side():
    time = np.linspace(0, 10 * PERIOD, 4001)
    assert duty_measure.duty_pct(time, VDD - duty_wave(time, 0.48), VDD, 4.1 * PERIOD, 9.6 * PERIOD) == pytest.approx(
        52, abs=0.02)


def test_duty_flat_fails():
    time = np.linspace(0, 10 * PERIOD, 4001)
    with pytest.raises(MeasureError):
        duty_measure.duty_pct(time, np.full_like(time, VDD), VDD, 4.1 * PERIOD, 9.6 * PERIOD)


def test_duty_window_past_the_run_fails():
    time = np.linspace(0, 10 * PERIOD, 4001)
    with pytest.raises(MeasureError):
        duty_measure.duty_pct(time, duty_wave(time, 0.5), VDD, 6.1 * PERIOD, 11.6 * PERIOD)


# Files and the command line

# Every reading is a run of its own: four periods and slack after four periods of settling, as in
# the bench. The filter of each detector starts 2 mV under the mean.
WINDOW = (4 * PERIOD, 9.5 * PERIOD)
START_BELOW = 0.002


def search_text(steps, thresholds, start_below=START_BELOW):
    lines = ["threshold " + " ".join(f"{share:g}" for share in thresholds)]
    for step in steps:
        lines.append(" ".join(
            ["step", str(step["index"]), "value"] + [str(value) for value in step["value"]]
            + ["mean"] + [f"{mean:.6g}" for mean in step["mean"]] + ["supply", f"{step['supply']:g}", "hi"]
            + [str(int(flag)) for flag in step["hi"]]))
        lines.append(" ".join(["start", str(step["index"])] + [f"{mean - start_below:.6g}" for mean in step["mean"]]))
        lines.append(f"read {step['index']} from {WINDOW[0]:.6e} to {WINDOW[1]:.6e}")
    return "\n".join(lines) + "\n"


def write_waves(path, duties):
    """A reading of the given duties inside the window and of 30% outside it, which the script may
    not take."""
    time = np.linspace(0, WINDOW[1] + PERIOD, 4401)
    inside = (time > WINDOW[0] - PERIOD / 2) & (time < WINDOW[1] + PERIOD / 2)
    waves = [np.where(inside, duty_wave(time, duty), duty_wave(time, 0.3)) for duty in duties]
    with path.open("w") as handle:
        handle.write(" ".join(f"time v({name})" for name in duty_measure.PHASES) + "\n")
        for row in range(time.size):
            handle.write(" ".join(f"{time[row]:.9e} {wave[row]:.9e}" for wave in waves) + "\n")


def bench_folder(folder, before=(0.49, 0.505, 0.51, 0.5), after=(0.499, 0.5015, 0.497, 0.5)):
    (folder / "duty_search.txt").write_text(search_text(search(-3.5), [0.5] * 4))
    write_waves(folder / "duty_first.dat", before)
    write_waves(folder / "duty_last.dat", after)


def run_script(folder):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"}
    result = subprocess.run([sys.executable, str(SCRIPTS / "duty_measure.py")], env=environment,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_script_worst_phase_in_either_place(tmp_path):
    bench_folder(tmp_path)
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(0.3, abs=0.02)
    assert figures["error_untrimmed_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["ph90_value"] == 35
    assert figures["ph90_code"] == 3

    bench_folder(tmp_path, before=(0.5, 0.51, 0.505, 0.49), after=(0.497, 0.5, 0.5015, 0.499))
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(0.3, abs=0.02)
    assert figures["error_untrimmed_pct"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("name", ["duty_search.txt", "duty_first.dat", "duty_last.dat"])
def test_script_missing_file_fails(tmp_path, name):
    bench_folder(tmp_path)
    (tmp_path / name).unlink()
    code, figures = run_script(tmp_path)
    assert code != 0
    assert "error_pct" not in figures


@pytest.mark.parametrize("change", [
    lambda text: text.replace("threshold", "thresh"),
    lambda text: text.replace("step 3", "step 3 extra"),
    lambda text: text.replace("hi 0 0 0 0", "hi 0 0 2 0", 1),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.replace("threshold 0.5 0.5 0.5 0.5", "threshold 0.5 0.5 0.5 1.2"),
    lambda text: text.replace("threshold 0.5 0.5 0.5 0.5", "threshold 0.5 0.529883 0.5 0.5"),
    lambda text: text.replace("threshold 0.5 0.5 0.5 0.5", "threshold 0.5 0.5 0.470117 0.5"),
    lambda text: text.replace("read 6 from", "read 5 from"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("read 0 ")) + "\n",
    lambda text: text.replace("read 3 from", "read 3 since"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("start 2 ")) + "\n",
    lambda text: text.replace("start 4 ", "start 4 0.6 ", 1),
    lambda text: text.replace("start 5 ", "start 4 ", 1),
])
def test_script_garbled_search_fails(tmp_path, change):
    bench_folder(tmp_path)
    path = tmp_path / "duty_search.txt"
    path.write_text(change(path.read_text()))
    code, figures = run_script(tmp_path)
    assert code != 0
    assert "error_pct" not in figures


# Settling of the detector's filter

def test_decision_near_its_level_with_a_settled_filter_passes(tmp_path):
    # 0.1 mV from the level, with the filter started 2 mV away: 2% of that is 0.04 mV.
    steps = search(-3.5)
    steps[5]["mean"][1] = 0.5 * VDD + 1e-4
    steps[5]["hi"][1] = True
    for step in steps:
        step["start"] = [mean - START_BELOW for mean in step["mean"]]
    duty_measure.check_settled(steps, [0.5] * 4)


@pytest.mark.parametrize("start_below", [0.01, -0.01])
def test_decision_near_its_level_with_the_filter_far_off_fails(start_below):
    # The same decision with the filter started 10 mV away on either side: 2% is 0.2 mV.
    steps = search(-3.5)
    steps[5]["mean"][1] = 0.5 * VDD + 1e-4
    for step in steps:
        step["start"] = [mean - START_BELOW for mean in step["mean"]]
    steps[5]["start"][1] = steps[5]["mean"][1] - start_below
    with pytest.raises(MeasureError, match="ph90 step 5"):
        duty_measure.check_settled(steps, [0.5] * 4)


def test_guard_reads_each_phase_against_its_own_threshold():
    # 1 mV over a threshold of 0.5 and 11 mV under one of 0.51, the filter 100 mV off: only the
    # first is within 2 mV of its level.
    steps = search(-3.5)
    for step in steps:
        step["start"] = [mean - START_BELOW for mean in step["mean"]]
    steps[0]["mean"][2] = 0.5 * VDD + 1e-3
    steps[0]["start"][2] = steps[0]["mean"][2] - 0.1
    with pytest.raises(MeasureError, match="ph180 step 0"):
        duty_measure.check_settled(steps, [0.5] * 4)
    duty_measure.check_settled(steps, [0.5, 0.5, 0.51, 0.5])


def test_last_reading_is_no_decision():
    # The seventh reading only gives the trimmed duty, so its filter may start anywhere.
    steps = search(-3.5)
    for step in steps:
        step["start"] = [mean - START_BELOW for mean in step["mean"]]
    steps[6]["start"] = [0.0] * 4
    steps[6]["mean"] = [0.5 * VDD] * 4
    duty_measure.check_settled(steps, [0.5] * 4)


def test_script_fails_on_an_unsettled_decision(tmp_path):
    bench_folder(tmp_path)
    steps = search(-3.5)
    text = search_text(steps, [0.5] * 4, start_below=0.5)
    (tmp_path / "duty_search.txt").write_text(text)
    code, figures = run_script(tmp_path)
    assert code != 0
    assert "error_pct" not in figures
