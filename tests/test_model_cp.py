"""Known answers of the model bench's cp codes: the run's parsing, the code table and its use."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

WINDOW = {"vlo": 7 / 24, "vmid": 11 / 24, "vhi": 15 / 24}


def cp_line(code, up, down):
    return f"cp_{code} = " + " ".join(f"{v:.6E}" for v in up) + " " + " ".join(f"{-v:.6E}" for v in down)


def measured(codes, lsb=1.25e-6, mismatch=0.01):
    """{code: {point: {up, down}}} of an ideal DAC, up above down by `mismatch`."""
    return {code: {point: {"up": code * lsb * (1 + mismatch / 2), "down": code * lsb * (1 - mismatch / 2)}
                   for point in model_bench.POINTS} for code in codes}


# Window grid

def test_window_grid_lands_on_vmid():
    assert blocks.window_grid(WINDOW) == (2, 1)
    assert blocks.window_grid({"vlo": 0.2, "vmid": 0.3, "vhi": 0.6}) == (4, 1)
    # the ring deck's six-digit fractions of 7/24, 11/24 and 15/24
    assert blocks.window_grid({"vlo": 0.291667, "vmid": 0.458333, "vhi": 0.625}) == (2, 1)


@pytest.mark.parametrize("window", [
    {"vlo": 0.3, "vmid": 0.3 + 0.4 / 3 ** 0.5, "vhi": 0.7},
    {"vlo": 0.7, "vmid": 0.5, "vhi": 0.3},
    {"vlo": 0.3, "vmid": 0.3, "vhi": 0.7},
])
def test_window_grid_fails_off_the_grid(window):
    with pytest.raises(MeasureError):
        blocks.window_grid(window)


# Parsing of the cp run

def test_cp_currents_of_a_known_run():
    output = "\n".join([
        "Note: some ngspice line",
        cp_line(12, [15.4e-6, 15.3e-6, 15.2e-6], [15.1e-6, 15.2e-6, 15.25e-6]),
        cp_line(32, [39.5e-6, 39.4e-6, 39.3e-6], [39.1e-6, 39.3e-6, 39.4e-6]),
        "cp_off = 2.8E-12 1.2E-12 9.7E-14",
    ])
    currents = blocks.cp_currents(output, [12, 32], 2, 1)
    assert currents[12]["vlo"] == {"up": pytest.approx(15.4e-6), "down": pytest.approx(15.1e-6)}
    assert currents[12]["vmid"] == {"up": pytest.approx(15.3e-6), "down": pytest.approx(15.2e-6)}
    assert currents[32]["vhi"] == {"up": pytest.approx(39.3e-6), "down": pytest.approx(39.4e-6)}


def test_cp_currents_on_a_finer_grid_read_vmid_at_its_index():
    output = cp_line(9, [1, 2, 3, 4, 5], [6, 7, 8, 9, 10])
    currents = blocks.cp_currents(output, [9], 4, 1)
    assert currents[9]["vlo"] == {"up": 1, "down": 6}
    assert currents[9]["vmid"] == {"up": 2, "down": 7}
    assert currents[9]["vhi"] == {"up": 5, "down": 10}


@pytest.mark.parametrize("output", [
    cp_line(32, [1e-5] * 3, [1e-5] * 3),
    cp_line(12, [1e-5] * 3, [1e-5] * 2) + "\n" + cp_line(32, [1e-5] * 3, [1e-5] * 3),
    cp_line(12, [1e-5] * 3, [1e-5] * 3).replace("E-05", "E-0x", 1) + "\n" + cp_line(32, [1e-5] * 3, [1e-5] * 3),
    cp_line(12, [1e-5] * 3, [-1e-5] * 3) + "\n" + cp_line(32, [1e-5] * 3, [1e-5] * 3),
    cp_line(12, [1e-5] * 3, [1e-5] * 3).replace("1.000000E-05", "nan", 1) + "\n" + cp_line(32, [1e-5] * 3, [1e-5] * 3),
])
def test_cp_currents_fail_on_a_missing_short_or_garbled_line(output):
    with pytest.raises(MeasureError):
        blocks.cp_currents(output, [12, 32], 2, 1)


# Code table

def test_code_currents_keep_measured_codes_and_fill_between():
    params = {"icp_codes": measured([9, 12, 18, 32])}
    params["icp_codes"][12]["vmid"]["up"] = 16e-6
    up = model_bench.code_currents(params, "up")
    assert len(up) == 64 and up[0] == 0.0
    assert up[12] == pytest.approx(16e-6)
    assert up[9] == pytest.approx(9 * 1.25e-6 * 1.005)
    # straight from code 12 to code 18, and from zero to code 9
    assert up[14] == pytest.approx(16e-6 + (18 * 1.25e-6 * 1.005 - 16e-6) / 3)
    assert up[3] == pytest.approx(3 * 1.25e-6 * 1.005)
    # in proportion to the code above the largest measured one
    assert up[63] == pytest.approx(63 / 32 * 32 * 1.25e-6 * 1.005)
    down = model_bench.code_currents(params, "down", "vhi")
    assert down[18] == pytest.approx(18 * 1.25e-6 * 0.995)


def test_code_currents_take_the_keys_of_a_stored_run():
    params = {"icp_codes": {str(code): value for code, value in measured([9, 32]).items()}}
    assert model_bench.code_currents(params, "up")[9] == pytest.approx(9 * 1.25e-6 * 1.005)
    assert model_bench.icp_at(params, 9, "vlo") == pytest.approx(9 * 1.25e-6)


@pytest.mark.parametrize("codes", [{}, {0: None}, {64: None}])
def test_code_currents_fail_without_codes_in_range(codes):
    params = {"icp_codes": {code: measured([1])[1] for code in codes}}
    with pytest.raises(MeasureError):
        model_bench.code_currents(params, "up")


def test_code_currents_fail_on_a_current_that_is_not_positive():
    params = {"icp_codes": measured([9, 32])}
    params["icp_codes"][9]["vmid"]["down"] = 0.0
    with pytest.raises(MeasureError):
        model_bench.code_currents(params, "down")


def test_icp_at_is_the_mean_of_up_and_down():
    params = {"icp_lsb": 1.0e-6, "icp_codes": measured([12, 32], mismatch=0.04)}
    assert model_bench.icp_at(params, 12, "vmid") == pytest.approx(15e-6)
    # a code between the measured ones, and a run without measured codes
    assert model_bench.icp_at(params, 22, "vmid") == pytest.approx(22 * 1.25e-6)
    assert model_bench.icp_at({"icp_lsb": 1.0e-6}, 12) == pytest.approx(12e-6)


def test_code_error_against_code_32_in_either_order():
    flat = measured([9, 12, 32])
    low = {point: {"up": 0.9 * 12 * 1.25e-6, "down": 0.9 * 12 * 1.25e-6} for point in model_bench.POINTS}
    first = {"icp_codes": {**flat, 12: low}}
    second = {"icp_codes": {12: low, **{code: flat[code] for code in (32, 9)}}}
    for params in (first, second):
        assert model_bench.code_error_pct(params, [9, 12]) == pytest.approx(10.0)
        assert model_bench.code_error_pct(params, [12, 9]) == pytest.approx(10.0)
    assert model_bench.code_error_pct({"icp_codes": flat}, [9, 12]) == pytest.approx(0.0, abs=1e-9)


def test_sv_arrays_carry_every_code():
    arrays = model_bench.icp_arrays({"icp_codes": measured([9, 12, 32])})
    up = arrays.split(".ICP_UP_A('{")[1].split("})")[0].split(", ")
    down = arrays.split(".ICP_DN_A('{")[1].split("})")[0].split(", ")
    assert len(up) == len(down) == 64 and float(up[0]) == 0.0
    assert float(up[12]) == pytest.approx(12 * 1.25e-6 * 1.005)
    assert float(down[63]) == pytest.approx(63 * 1.25e-6 * 0.995)


# The SV model's cp

PROBE = """`timescale 1ps/1fs
module probe;
  logic refclk = 0, track = 0, fast = 0, cp_en = 1, vc_preset = 0, bias_en = 1, dsel_hi = 0, dsel_lo = 0;
  logic [3:0] band = 0;
  logic [1:0] ratio = 1;
  logic [5:0] icp = 12, trim = 0;
  real temperature = 27.0;
  logic div [2], vhi [2], vlo [2], ph0 [2];
  logic [3:0] duty_hi [2];
  real vctrl [2], vc1 [2], error [2];
  ambraq_model #(.ICP_UP_A('{64{2.0e-6}}), .ICP_DN_A('{64{1.0e-6}})) measured (
    .refclk, .temperature, .band, .track, .fast, .ratio, .icp, .cp_en, .vc_preset, .bias_en,
    .trim0(trim), .trim1(trim), .trim2(trim), .trim3(trim), .dsel_hi, .dsel_lo, .div(div[0]),
    .vhi(vhi[0]), .vlo(vlo[0]), .duty_hi(duty_hi[0]), .ph0(ph0[0]), .vctrl(vctrl[0]), .vc1(vc1[0]),
    .phase_error_ps(error[0]));
  ambraq_model plain (
    .refclk, .temperature, .band, .track, .fast, .ratio, .icp, .cp_en, .vc_preset, .bias_en,
    .trim0(trim), .trim1(trim), .trim2(trim), .trim3(trim), .dsel_hi, .dsel_lo, .div(div[1]),
    .vhi(vhi[1]), .vlo(vlo[1]), .duty_hi(duty_hi[1]), .ph0(ph0[1]), .vctrl(vctrl[1]), .vc1(vc1[1]),
    .phase_error_ps(error[1]));
  initial begin
    #1;
    measured.bias_ok = 1'b1;
    plain.bias_ok = 1'b1;
    measured.up = 1'b1;
    plain.up = 1'b1;
    $display("measured_up = %g", measured.cp_current(0.6));
    $display("plain_up = %g", plain.cp_current(0.6));
    measured.up = 1'b0;
    measured.dn = 1'b1;
    $display("measured_down = %g", measured.cp_current(0.6));
    $finish;
  end
endmodule
"""


def test_sv_model_takes_the_current_of_its_code(tmp_path):
    assert shutil.which("verilator"), "verilator is not installed"
    (tmp_path / "probe.sv").write_text(PROBE)
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1",
               "--top-module", "probe", "-Mdir", str(tmp_path / "obj"), str(tmp_path / "probe.sv"),
               str(ROOT / "model" / "ambraq_model.sv")]
    done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    done = subprocess.run([str(tmp_path / "obj" / "Vprobe")], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(values["measured_up"]) == pytest.approx(2.0e-6)
    assert float(values["measured_down"]) == pytest.approx(-1.0e-6)
    # without measured codes: code 12 of the default 1.25 uA LSB
    assert float(values["plain_up"]) == pytest.approx(15.0e-6)
