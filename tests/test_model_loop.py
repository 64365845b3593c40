"""Known answers of the linearised loop."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_loop  # noqa: E402

R = 20e3
C1 = 32e-12
# C2 so small that its pole sits far above the loop
C2_NONE = 1e-18


def second_order(gain):
    """Textbook type-II loop without C2 or delay: G = K (1 + s R C1) / (s^2 C1)."""
    wn = math.sqrt(gain / C1)
    zeta = R * C1 * wn / 2
    w3 = wn * math.sqrt(2 * zeta**2 + 1 + math.sqrt((2 * zeta**2 + 1) ** 2 + 1))
    a = gain**2 * R**2 * C1**2
    wc = math.sqrt((a + math.sqrt(a**2 + 4 * C1**2 * gain**2)) / (2 * C1**2))
    return w3 / (2 * math.pi), wc / (2 * math.pi)


def test_bandwidth_and_crossover_match_the_second_order_loop():
    gain = 400.0
    f3, fc = second_order(gain)
    assert model_loop.bandwidth(gain, R, C1, C2_NONE) == pytest.approx(f3, rel=1e-3)
    assert model_loop.crossover(gain, R, C1, C2_NONE) == pytest.approx(fc, rel=1e-3)


def test_margin_without_c2_or_delay_is_the_zero_phase():
    gain = 400.0
    fc = model_loop.crossover(gain, R, C1, C2_NONE)
    expected = math.degrees(math.atan(2 * math.pi * fc * R * C1))
    assert model_loop.phase_margin(gain, R, C1, C2_NONE) == pytest.approx(expected, abs=0.01)


def test_delay_takes_w_t_over_2_off_the_margin():
    gain = 400.0
    delay = 10e-9
    fc = model_loop.crossover(gain, R, C1, C2_NONE)
    plain = model_loop.phase_margin(gain, R, C1, C2_NONE)
    late = model_loop.phase_margin(gain, R, C1, C2_NONE, delay)
    assert plain - late == pytest.approx(math.degrees(2 * math.pi * fc * delay), abs=0.01)
    assert plain - late > 3


def test_c2_pole_takes_its_phase_off_the_margin():
    gain = 400.0
    c2 = C1 / 50
    fc = model_loop.crossover(gain, R, C1, c2)
    series = C1 * c2 / (C1 + c2)
    w = 2 * math.pi * fc
    expected = math.degrees(math.atan(w * R * C1) - math.atan(w * R * series))
    assert model_loop.phase_margin(gain, R, C1, c2) == pytest.approx(expected, abs=0.01)


def test_design_point_is_1_8_mhz_with_1_25_mhz_crossover():
    gain = model_loop.design_gain()
    delay = 0.5 / model_loop.REFERENCE_HZ
    assert model_loop.bandwidth(gain, R, C1, C1 / 50, delay) == pytest.approx(1.8e6, rel=1e-4)
    assert model_loop.crossover(gain, R, C1, C1 / 50, delay) == pytest.approx(1.25e6, rel=0.02)


def test_bandwidth_scales_with_gain_not_its_inverse():
    low = model_loop.analyse(20e-6, 100e6, 10, R, C1, C1 / 50)
    high = model_loop.analyse(40e-6, 100e6, 10, R, C1, C1 / 50)
    assert high["bandwidth_hz"] > 1.5 * low["bandwidth_hz"]
    assert model_loop.analyse(40e-6, 100e6, 20, R, C1, C1 / 50)["gain"] == pytest.approx(low["gain"])


def test_worst_picks_in_either_order():
    a = {"bandwidth_hz": 1.0e6, "margin_deg": 70.0}
    b = {"bandwidth_hz": 2.5e6, "margin_deg": 56.0}
    for cases in ([a, b], [b, a]):
        low, high, margin = model_loop.worst(cases)
        assert low is a and high is b and margin is b


def test_bad_inputs_fail():
    with pytest.raises(model_loop.LoopError):
        model_loop.analyse(0.0, 100e6, 10, R, C1, C1 / 50)
    with pytest.raises(model_loop.LoopError):
        model_loop.analyse(20e-6, 0.0, 10, R, C1, C1 / 50)
    with pytest.raises(model_loop.LoopError):
        model_loop.worst([])
