"""The measurements of benches/buffer.sp and benches/buffer_tran.sp, run by ngspice on stand-in
cells whose offsets, gain, load and duty are known."""
import math
import re
import statistics
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"

# Stand-ins for the kit's passives and the bias, and a behavioural phase_buffer: pp - pn is four
# times the input less po, outp crosses vdd/2 where the input is ao less step a trim code of outp
# (plus jump above code 15 and below code 0) and sticks high from code stuck on, outn crosses where
# the input is bo plus cross that code, and the cell draws 1 mA from vdd.
STANDINS = """
.subckt rppd a b bn w=1u l=1u b=0 m=1
r1 a b 600
.ends
.subckt cap_cmim a b w=1u l=1u m=1
c1 a b 50f
.ends
.subckt bias en vbn vbcp vdd vss
v1 vbn vss 0.45
v2 vbcp vss 0.3
.ends
.subckt phase_buffer inp inn outp outn tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 vbn vdd vss
+ po=0 ao=0 bo=0 step=0 jump16=0 jumpneg=0 cross=0 stuck=100 cin=120f
cp inp 0 {cin}
cn inn 0 {cin}
bpp pp 0 v = 0.8 + 2*(v(inp) - v(inn) - po*1e-3)
bpn pn 0 v = 0.8 - 2*(v(inp) - v(inn) - po*1e-3)
bmag mag 0 v = (v(tp0) + 2*v(tp1) + 4*v(tp2) + 8*v(tp3) + 16*v(tp4))/v(vdd)
bcode code 0 v = v(tp5) > v(vdd)/2 ? -v(mag) : v(mag)
bthr thr 0 v = step*v(code) + (v(code) > 15.5 ? jump16 : 0) + (v(code) < -0.5 ? -jumpneg : 0)
bop outp 0 v = v(code) > stuck - 0.5 ? v(vdd) : v(vdd)/2*(1 + tanh(20*(v(inp) - v(inn) - ao*1e-3 + v(thr))))
bon outn 0 v = v(vdd)/2*(1 + tanh(-20*(v(inp) - v(inn) - bo*1e-3 - cross*v(code))))
rsupply vdd 0 1.2k
.ends
"""


def run_deck(tmp_path, name, cells=None):
    """The bench as signoff runs it at tt, with the stand-ins in place of the cells and each
    instance of phase_buffer given its parameters."""
    text = (BENCHES / name).read_text()
    body = text.split("\n", 1)[1]
    for instance, params in (cells or {}).items():
        body, count = re.subn(rf"^({instance} .* phase_buffer)$", rf"\1 {params}", body, flags=re.M)
        assert count == 1, instance
    deck = "* test\n.param vdd=1.2\n.param ratio=10\n" + STANDINS + body
    path = tmp_path / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=300)
    return result.stdout + result.stderr


def figures(log, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)", log, re.M)]


def offsets_case(preamp, phase_p, phase_n):
    """Cells with the given pre-amplifier offsets and outp and outn crossings (mV)."""
    return {f"xb{k + 1}": f"po={preamp[k]} ao={phase_p[k]} bo={phase_n[k]}" for k in range(4)}


def test_offsets_are_read_in_each_phase_sense(tmp_path):
    preamp, phase_p, phase_n = [0.8, -1.3, 2.1, -0.4], [1.0, 3.0, -0.5, 2.2], [-2.5, 0.4, -1.1, 4.0]
    log = run_deck(tmp_path, "buffer.sp", offsets_case(preamp, phase_p, phase_n))
    assert figures(log, "preamp_offset_mv") == pytest.approx(preamp, abs=1e-3)
    own = phase_p + [-x for x in phase_n]
    assert figures(log, "phase_offset_mv") == pytest.approx(own, abs=1e-3)


def test_standard_deviations_a_die(tmp_path):
    preamp, phase_p, phase_n = [0.8, -1.3, 2.1, -0.4], [1.0, 3.0, -0.5, 2.2], [-2.5, 0.4, -1.1, 4.0]
    log = run_deck(tmp_path, "buffer.sp", offsets_case(preamp, phase_p, phase_n))
    own = phase_p + [-x for x in phase_n]
    assert figures(log, "offset_sigma_mv") == pytest.approx([statistics.stdev(own) / 0.9650], rel=1e-3)
    rms = math.sqrt(sum(x * x for x in preamp) / 4)
    assert figures(log, "preamp_sigma_mv") == pytest.approx([rms / 0.9400], rel=1e-3)


def test_shared_offset_drops_out_of_the_phase_estimate(tmp_path):
    spread = [0.5, -0.7, 1.1, 0.2]
    shifted = run_deck(tmp_path, "buffer.sp", offsets_case([0] * 4, [x + 3 for x in spread], [-3] * 4))
    plain = run_deck(tmp_path, "buffer.sp", offsets_case([0] * 4, spread, [0] * 4))
    assert figures(shifted, "offset_sigma_mv") == pytest.approx(figures(plain, "offset_sigma_mv"), rel=1e-3)
    assert figures(plain, "offset_sigma_mv")[0] > 0.3


def test_gain_and_load_at_every_common_mode(tmp_path):
    log = run_deck(tmp_path, "buffer.sp", offsets_case([0] * 4, [0] * 4, [0] * 4))
    assert figures(log, "preamp_gain") == pytest.approx([4.0] * 3, rel=1e-3)
    assert figures(log, "input_ff") == pytest.approx([120.0] * 6, rel=1e-3)


def test_output_that_never_crosses_fails(tmp_path):
    log = run_deck(tmp_path, "buffer.sp", offsets_case([0] * 4, [0, 0, 20, 0], [0] * 4))
    assert re.search(r"cross3p.*failed", log)
    assert figures(log, "offset_sigma_mv") == []


def duty(code, amplitude, step, jump16=0.0, jumpneg=0.0):
    """Duty of the stand-in's outp under a sine of the given differential amplitude."""
    threshold = step * code + (jump16 if code > 15 else 0.0) - (jumpneg if code < 0 else 0.0)
    return 50 + 100 / math.pi * math.asin(threshold / amplitude)


def trim_case(tmp_path, step, jump16=0.0, jumpneg=0.0, cross=0.0, cin="1f", stuck=100):
    params = f"step={step} jump16={jump16} jumpneg={jumpneg} cross={cross} cin={cin} stuck={stuck}"
    cells = {name: params for name in ("xb",)}
    text = (BENCHES / "buffer_tran.sp").read_text()
    assert "xb inp inn outp outn" in text
    log = run_deck(tmp_path, "buffer_tran.sp", cells)
    amplitude = figures(log, "node_swing_v")[0]
    assert amplitude == pytest.approx(0.45, rel=2e-2)
    return log, amplitude


def test_trim_range_and_lsb_from_known_duties(tmp_path):
    log, amplitude = trim_case(tmp_path, step=0.002)
    expected = {code: duty(code, amplitude, 0.002) for code in (-31, -1, 0, 1, 15, 16, 31)}
    assert figures(log, "duty_code0_pct") == pytest.approx([50.0], abs=0.01)
    assert figures(log, "trim_range_pct") == pytest.approx([expected[31] - expected[-31]], abs=0.02)
    steps = [expected[1] - expected[0], expected[0] - expected[-1], expected[16] - expected[15],
             (expected[31] - expected[-31]) / 62]
    assert figures(log, "trim_lsb_pct") == pytest.approx([max(steps)], abs=0.005)
    assert figures(log, "partner_shift_pct")[0] < 0.01
    assert figures(log, "power_uw") == pytest.approx([1200.0], rel=1e-3)


def test_largest_step_is_found_on_either_side(tmp_path):
    top, _ = trim_case(tmp_path, step=0.001, jump16=0.004)
    negative, _ = trim_case(tmp_path, step=0.001, jumpneg=0.002)
    assert figures(top, "trim_lsb_pct")[0] == pytest.approx(100 / math.pi * 0.005 / 0.45, rel=0.05)
    assert figures(negative, "trim_lsb_pct")[0] == pytest.approx(100 / math.pi * 0.003 / 0.45, rel=0.05)


def test_partner_shift_and_large_signal_load(tmp_path):
    log, amplitude = trim_case(tmp_path, step=0.002, cross=0.0001, cin="50f")
    shift = 2 * 100 / math.pi * math.asin(31 * 0.0001 / amplitude)
    assert figures(log, "partner_shift_pct") == pytest.approx([shift], abs=0.005)
    assert figures(log, "input_swing_ff") == pytest.approx([50.0], rel=1e-2)
    expected = duty(31, amplitude, 0.002) - duty(-31, amplitude, 0.002)
    assert figures(log, "trim_range_pct") == pytest.approx([expected], abs=0.02)


def test_output_stuck_at_one_code_leaves_the_trim_figures_undefined(tmp_path):
    log, _ = trim_case(tmp_path, step=0.002, stuck=16)
    assert re.search(r"meas tran ra when v\(op16\).*failed", log)
    assert figures(log, "trim_lsb_pct") == [] and figures(log, "trim_range_pct") == []
    assert figures(log, "duty_code0_pct") == pytest.approx([50.0], abs=0.01)
