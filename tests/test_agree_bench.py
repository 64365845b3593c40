"""Known answers of the agreement bench's cycle figures, its comparison, its control block and its
model run."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import agree_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T_REF = 20e-9
PS = 1e-12
# div minus ref at each reference edge: leading, then lagging after the step at edge 6
ERRORS = np.array([-350, -330, -300, -260, -210, -160, 390, 330, 270, 220, 170, 130, 100, 70, 50, 40, 30]) * PS


def record(errors=ERRORS, ratio=10, extra_ph0=None, drop_div=None):
    ref = 50e-9 + T_REF * np.arange(errors.size)
    ref[agree_bench.STEP_EDGE:] -= 600 * PS
    div = ref + errors
    # ph0 evenly between div edges, ratio to a cycle, and one cycle on past the last
    ph0 = np.concatenate([np.linspace(a, b, ratio, endpoint=False) for a, b in zip(div[:-1], div[1:])]
                         + [div[-1:]])
    if extra_ph0 is not None:
        ph0 = np.sort(np.append(ph0, div[extra_ph0] + 0.05e-9))
    if drop_div is not None:
        div = np.delete(div, drop_div)
    time = np.linspace(0, ref[-1] + 3e-9, 20001)
    # C1 falls 1 uV/ns while div leads and rises 2 uV/ns after the step
    c1 = 0.6 + np.where(time < ref[agree_bench.STEP_EDGE], -1e3 * (time - ref[0]),
                        -1e3 * (ref[agree_bench.STEP_EDGE] - ref[0]) + 2e3 * (time - ref[agree_bench.STEP_EDGE]))
    return ref, div, ph0, time, c1


# Cycles

def test_cycles_known_errors_counts_and_moments():
    ref, div, ph0, time, c1 = record()
    error, moments, counts = agree_bench.cycles(ref, div, ph0, 16)
    assert error == pytest.approx(ERRORS, abs=1e-15)
    assert list(counts) == [10] * 16
    # 0.5 ns ahead of the earlier edge: div while it leads, ref once it lags
    assert moments[0] == pytest.approx(div[0] - 0.5e-9, abs=1e-15)
    assert moments[8] == pytest.approx(ref[8] - 0.5e-9, abs=1e-15)
    ahead = agree_bench.sample(time, c1, moments)
    assert ahead[0] == pytest.approx(0.6 + 1e3 * (350 * PS + 0.5e-9), abs=1e-9)


def test_cycles_sign_follows_the_lagging_edge():
    ref, div, ph0, time, c1 = record()
    error, _, _ = agree_bench.cycles(div, ref, ph0, 16)
    assert error == pytest.approx(-ERRORS, abs=1e-15)


def test_cycles_count_an_extra_ph0_edge():
    ref, div, ph0, time, c1 = record(ratio=12, extra_ph0=4)
    _, _, counts = agree_bench.cycles(ref, div, ph0, 16)
    assert counts[4] == 13
    assert np.count_nonzero(counts != 12) == 1


def test_cycles_fail_on_a_missing_div_edge_a_short_record_or_an_uncovered_sample():
    ref, div, ph0, time, c1 = record(drop_div=7)
    with pytest.raises(MeasureError):
        agree_bench.cycles(ref, div, ph0, 16)
    ref, div, ph0, time, c1 = record()
    with pytest.raises(MeasureError):
        agree_bench.cycles(ref[:10], div, ph0, 16)
    with pytest.raises(MeasureError):
        agree_bench.cycles(np.delete(ref, 3), div, ph0, 15)
    with pytest.raises(MeasureError):
        agree_bench.cycles(ref, [], ph0, 16)
    _, moments, _ = agree_bench.cycles(ref, div, ph0, 16)
    short = time < ref[-1] - 1e-9
    with pytest.raises(MeasureError):
        agree_bench.sample(time[short], c1[short], moments)


def test_settled_level_shares_the_charge_by_capacitance():
    # 32 pF at 0.600 V and 2 pF at 0.634 V settle at 0.602 V
    assert agree_bench.settled(0.600, 0.634, 32e-12, 2e-12) == pytest.approx(0.602)
    assert agree_bench.settled(0.634, 0.600, 32e-12, 2e-12) == pytest.approx(0.632)
    with pytest.raises(MeasureError):
        agree_bench.settled(0.6, 0.6, 32e-12, 0.0)


def test_vctrl_capacitance_between_the_window_points():
    params = {"vlo": 0.35, "vmid": 0.6, "vhi": 0.85, "c2": 0.3e-12,
              "cload": {"vlo": 2.0e-12, "vmid": 1.5e-12, "vhi": 1.2e-12}}
    assert agree_bench.vctrl_capacitance(params, 0.6) == pytest.approx(1.8e-12)
    assert agree_bench.vctrl_capacitance(params, 0.475) == pytest.approx(2.05e-12)
    assert agree_bench.vctrl_capacitance(params, 0.725) == pytest.approx(1.65e-12)


def test_cp_parameters_give_back_the_locked_charge():
    params = {"pfd_reset_ps": 400.0, "ring_leak": -2e-9}
    cp = {"up": 15e-6, "down": 14e-6, "lock_charge": -0.3e-15}
    found = agree_bench.cp_parameters(params, cp, 13)
    assert found["icp_lsb"] == pytest.approx(14.5e-6 / 13)
    assert found["icp_mismatch"] == pytest.approx(1 / 14.5)
    # 1 uA more up during the 400 ps overlap gives 0.4 fC, so the rest of the cycle leaks 0.7 fC,
    # and the ring draws its own 2 nA off vctrl besides
    assert found["icp_leak"] == pytest.approx(-0.7e-15 / T_REF - 2e-9)
    icp = 13 * found["icp_lsb"]
    locked = icp * found["icp_mismatch"] * 400 * PS + (found["icp_leak"] - params["ring_leak"]) * T_REF
    assert locked == pytest.approx(cp["lock_charge"])
    with pytest.raises(MeasureError):
        agree_bench.cp_parameters(params, {"up": -1e-6, "down": 0.0, "lock_charge": 0.0}, 13)


def test_cp_at_code_zero_fails_before_any_run(tmp_path):
    with pytest.raises(MeasureError):
        agree_bench.cp_at_code(tmp_path, 1.2, 0, 0.6)


# Corrections

def test_corrections_of_a_loop_that_follows_its_error():
    ref, div, ph0, time, c1 = record()
    error, moments, _ = agree_bench.cycles(ref, div, ph0, 16)
    level = agree_bench.sample(time, c1, moments)
    decided, wrong = agree_bench.corrections(error, level, 400e6)
    # events 1 to 15; 100 ps or more on 1 to 12
    assert (decided, wrong) == (12, 0)
    # a ring that slows with vctrl needs the other sign everywhere
    assert agree_bench.corrections(error, level, -400e6) == (12, 12)
    with pytest.raises(MeasureError):
        agree_bench.corrections(error, level, 0.0)


def test_corrections_count_a_step_that_follows_the_enable_not_the_error():
    error = np.array([-350, -330, 250, 200, 150, 40, 30]) * PS
    # the level falls over the first three steps whatever the error, then rises
    level = np.array([0.0, -80, -150, -200, -100, 0, 50]) * 1e-6
    # event 0 is left out; event 2 lags by 250 ps while the level fell
    assert agree_bench.corrections(error, level, 400e6) == (4, 1)
    # the wrong step last in the window instead
    error = np.array([-350, -330, -300, 200, 150, 120, 30]) * PS
    level = np.array([0.0, -80, -150, -200, -100, 0, -50]) * 1e-6
    assert agree_bench.corrections(error, level, 400e6) == (5, 1)
    # below 100 ps nothing is decided
    assert agree_bench.corrections(error * 0.3, level, 400e6) == (0, 0)


# Comparison

def test_difference_in_percent_of_the_transistor_swing_in_either_order():
    transistors = np.array([-300.0, -100.0, 100.0, 300.0, 200.0])
    near = transistors + np.array([0.0, 0.0, 60.0, 0.0, 0.0])
    assert agree_bench.difference_pct(near, transistors) == pytest.approx(10.0)
    early = transistors + np.array([-120.0, 0.0, 30.0, 0.0, 0.0])
    late = transistors + np.array([0.0, 0.0, 30.0, 0.0, -120.0])
    assert agree_bench.difference_pct(early, transistors) == pytest.approx(20.0)
    assert agree_bench.difference_pct(late, transistors) == pytest.approx(20.0)
    # a model twice the transistors' response is off by their swing at its ends
    assert agree_bench.difference_pct(2 * transistors, transistors) == pytest.approx(50.0)


def test_difference_fails_without_swing_or_on_unequal_sequences():
    with pytest.raises(MeasureError):
        agree_bench.difference_pct([1.0, 2.0], [3.0, 3.0])
    with pytest.raises(MeasureError):
        agree_bench.difference_pct([1.0, 2.0, 3.0], [1.0, 2.0])


def test_agreement_compares_c1_from_the_first_event():
    error = np.array([-300.0, -200.0, 300.0, 100.0]) * PS
    ahead = np.array([0.600, 0.5999, 0.5998, 0.6002])
    # the same steps from another start level agree exactly
    phase, c1 = agree_bench.agreement((error, ahead + 0.05), (error, ahead))
    assert (phase, c1) == (pytest.approx(0.0), pytest.approx(0.0, abs=1e-9))
    # phase off by 60 ps of a 600 ps swing, C1 by 100 uV of 400 uV
    phase, c1 = agree_bench.agreement((error + np.array([0, 0, 60, 0]) * PS, ahead + np.array([0, 0, 0, 1e-4])),
                                      (error, ahead))
    assert phase == pytest.approx(10.0)
    assert c1 == pytest.approx(25.0)


# Model output

MODEL_LOG = """\
ph0 1000.000
c1 1000.000 0.600000000 0.601000000
start 1038892.463 0.600100000 0.598200000
div 1038892.463
ref 1039192.463
c1 1039200.000 0.599950000 0.598000000
- Verilator: $finish at 1us
assert_errors = 0
"""


def test_read_model_edges_and_samples(tmp_path):
    path = tmp_path / "agree_model.log"
    path.write_text(MODEL_LOG)
    found = agree_bench.read_model(path)
    assert found["start"] == pytest.approx(1038892.463e-12)
    assert (found["start_c1"], found["start_vctrl"]) == (pytest.approx(0.6001), pytest.approx(0.5982))
    assert found["ref"] == pytest.approx([1039192.463e-12])
    assert found["div"] == pytest.approx([1038892.463e-12])
    assert found["c1"] == pytest.approx([0.6, 0.59995])
    assert found["vctrl"] == pytest.approx([0.601, 0.598])
    assert found["assert_errors"] == 0


@pytest.mark.parametrize("text", [
    MODEL_LOG.replace("ref 1039192.463", "ref 10391x2.463"),
    MODEL_LOG.replace("c1 1039200.000 0.599950000 0.598000000", "c1 1039200.000 0.599950000"),
    MODEL_LOG.replace("assert_errors = 0\n", ""),
    MODEL_LOG.replace("start 1038892.463 0.600100000 0.598200000\n", ""),
    MODEL_LOG.replace("start 1038892.463 0.600100000 0.598200000", "start 1038892.463"),
])
def test_read_model_garbled_or_unfinished_fails(tmp_path, text):
    path = tmp_path / "agree_model.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        agree_bench.read_model(path)


def test_read_model_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        agree_bench.read_model(tmp_path / "agree_model.log")


def test_model_filter_reads_the_given_state_ahead_of_the_start(tmp_path):
    path = tmp_path / "agree_model.log"
    path.write_text(MODEL_LOG)
    model = agree_bench.read_model(path)
    moments = np.array([1038392.463e-12, 1039150e-12])
    c1, vctrl = agree_bench.model_filter(model, moments)
    assert c1 == pytest.approx([0.6001, 0.6 - 0.00005 * (1039150 - 1000) / (1039200 - 1000)])
    assert vctrl[0] == pytest.approx(0.5982)


def test_free_running_frequency_and_its_vctrl():
    time = np.linspace(0, 60e-9, 6001)
    vctrl = 0.6 - 1e5 * time
    ph0 = 0.3e-9 + np.arange(30) * 2.0e-9
    freq, level = agree_bench.free_running(time, vctrl, ph0, 30e-9, 50e-9)
    assert freq == pytest.approx(500e6)
    # edges from 30.3 to 48.3 ns, so vctrl averages at 39.3 ns
    assert level == pytest.approx(0.6 - 1e5 * 39.3e-9)
    with pytest.raises(MeasureError):
        agree_bench.free_running(time, vctrl, ph0, 30e-9, 33e-9)


# Control block on a small deck: div from a source, the top's filter node in a subcircuit

TOY = """\
Agreement bench control on a toy top
.param vdd=1.2
.subckt lpf vctrl vss
r1 vctrl zero 20k
c1 zero vss 1p
.ends
.subckt toy vss
vvctrl vctrl vss 0.6
xlpf vctrl vss lpf
.ends
xtop 0 toy
vref refsource 0 pulse(0 {vdd} 1u 100p 100p 9.9n 20n)
rref refsource ref 50
vdiv div 0 pulse(0 {vdd} 7.31n 100p 100p 9.9n 20n)
vph0 ph0 0 pulse(0 {vdd} 0.11n 50p 50p 0.95n 2n)
vcpen cpens 0 pwl(0 0 1u 0 1.0001u {vdd})
rcpen cpens cp_en 1k
"""


def test_control_places_the_reference_and_its_step(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / "toy.sp").write_text(TOY + agree_bench.control(1.2, "agree.dat") + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    time, found = agree_bench.measure.read_wrdata(tmp_path / "agree.dat", agree_bench.VECTORS)
    edges = agree_bench.transistor_edges(time, found, 1.2)
    ref = edges["ref"]
    # div rises every 20 ns from 7.36 ns, and the first rise past SETTLE comes after a low div;
    # ref crosses 300 ps and half its edge later
    rises = 7.36e-9 + T_REF * np.arange(40)
    first = rises[rises > agree_bench.SETTLE][0]
    assert ref.size == agree_bench.CYCLES + 2
    assert ref[0] - first == pytest.approx(350 * PS, abs=45 * PS)
    intervals = np.diff(ref) - T_REF
    assert intervals[agree_bench.STEP_EDGE - 1] == pytest.approx(-600 * PS, abs=45 * PS)
    assert np.abs(np.delete(intervals, agree_bench.STEP_EDGE - 1)).max() < 45 * PS
    assert time[-1] > ref[-1] + 1.5e-9
    cp_on = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("agree_tcp")]
    assert cp_on == [pytest.approx(ref[0] + 2e-9, abs=100 * PS)]


# The model bench alone, at its default parameters

def test_model_run_corrects_with_the_right_sign(tmp_path):
    assert shutil.which("verilator"), "verilator is not installed"
    build = tmp_path / "obj"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1",
               "--top-module", "agree_bench", "-Mdir", str(build),
               str(ROOT / "model" / "agree_bench.sv"), str(ROOT / "model" / "ambraq_model.sv")]
    done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    ref = 300 * PS + T_REF * np.arange(17)
    ref[agree_bench.STEP_EDGE:] -= 600 * PS
    (tmp_path / "agree_ref.txt").write_text(agree_bench.model_references(ref, 0.0))
    with open(tmp_path / "agree_model.log", "w") as log:
        done = subprocess.run([str(build / "Vagree_bench"), "+band=6", "+icp=16", "+ratio=1", "+vc0=0.6",
                               "+temp=27", "+cp_ps=2300", "+vc1_start=0.6", "+vctrl_start=0.597"],
                              cwd=tmp_path, stdout=log, timeout=60)
    assert done.returncode == 0
    model = agree_bench.read_model(tmp_path / "agree_model.log")
    assert model["assert_errors"] == 0
    assert (model["start_c1"], model["start_vctrl"]) == (pytest.approx(0.6), pytest.approx(0.597))
    error, moments, counts = agree_bench.cycles(model["ref"], model["div"], model["ph0"], 16)
    assert error[0] == pytest.approx(-300 * PS, abs=1 * PS)
    assert list(counts) == [10] * 16
    c1, vctrl = agree_bench.model_filter(model, moments)
    level = agree_bench.settled(c1, vctrl, 32e-12, 1.15e-12)
    decided, wrong = agree_bench.corrections(error, level, 1.0)
    assert decided >= 4 and wrong == 0
    # The cp is off for event 0, so the settled level holds while C1 shares charge with vctrl,
    # 3 mV below it, with a time constant of about one reference period.
    assert level[1] == pytest.approx(level[0], abs=1e-6)
    assert -100e-6 < c1[1] - c1[0] < -30e-6
    # C1 alone still falls for a cycle after the error turns to div lagging
    assert error[6] > 100 * PS and c1[7] < c1[6]


def test_bench_outside_signoff_fails_with_a_message(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "agree_bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_CORNER is not set" in done.stderr
    assert done.stdout == ""


def test_cycle_frequency_follows_vctrl():
    # ph0 at 500 MHz plus 400 MHz/V above 0.6 V, vctrl stepping 5 mV every 20 ns
    time = np.linspace(0, 100e-9, 100001)
    vctrl = 0.6 + 0.005 * np.floor(time / 20e-9)
    freq = 500e6 + 400e6 * (vctrl - 0.6)
    phase = np.cumsum(freq) * (time[1] - time[0])
    ph0 = time[np.nonzero(np.diff(np.floor(phase)) > 0)[0] + 1]
    rows = agree_bench.cycle_frequency(time, vctrl, ph0, np.arange(0, 100e-9 + 1e-12, 20e-9))
    assert rows[:, 1] == pytest.approx(0.6 + 0.005 * np.arange(5), abs=2e-4)
    assert np.polyfit(rows[:, 1], rows[:, 0], 1)[0] == pytest.approx(400e6, rel=0.05)

    with pytest.raises(MeasureError):
        agree_bench.cycle_frequency(time, vctrl, ph0[:20], np.arange(0, 100e-9 + 1e-12, 20e-9))
