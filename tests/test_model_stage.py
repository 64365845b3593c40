"""Known answers of the model bench's ring swing, fundamental and wp from the stage chain."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_fundamental_of_a_shifted_sine_with_a_harmonic():
    f = 500e6
    time = np.linspace(0, 10e-9, 5001)
    value = 0.3 * np.cos(2 * math.pi * f * time - 0.4) + 0.05 * np.cos(6 * math.pi * f * time) + 0.9
    amplitude = blocks.fundamental(time, value, 2e-9, 8e-9, 3)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(-0.4, abs=1e-3)


def test_fundamental_needs_the_span_in_the_run():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(MeasureError):
        blocks.fundamental(time, np.sin(time), 1e-9, 6e-9, 2)
    with pytest.raises(MeasureError):
        blocks.fundamental(time, np.sin(time), 3e-9, 2e-9, 1)


def test_lag_of_a_later_fundamental():
    assert blocks.lag_deg(1.0, np.exp(-1j * math.radians(45))) == pytest.approx(45.0)
    assert blocks.lag_deg(np.exp(1j * math.radians(170)), np.exp(-1j * math.radians(170))) == pytest.approx(-20.0)


def test_ring_swing_where_vctrl_passes_the_point():
    f = 600e6
    time = np.arange(0, 40e-9, 10e-12)
    vctrl = 0.3 + 0.5 * time / 40e-9
    vd = 0.34 * np.sin(2 * math.pi * f * time)
    swing = blocks.ring_swing(time, 0.96 + vd / 2, 0.96 - vd / 2, vctrl, (0, 40e-9), 0.55)
    assert swing["amplitude"] == pytest.approx(0.34, rel=2e-3)
    assert swing["peak"] == pytest.approx(0.34, rel=2e-3)
    assert swing["common"] == pytest.approx(0.96, abs=1e-6)
    with pytest.raises(MeasureError):
        blocks.ring_swing(time, 0.96 + vd / 2, 0.96 - vd / 2, vctrl, (0, 40e-9), 0.95)
    flat = np.full_like(time, 0.96)
    with pytest.raises(MeasureError):
        blocks.ring_swing(time, flat, flat, vctrl, (0, 40e-9), 0.55)


def test_wp_from_lags_in_either_order():
    points = [(800e6, 43.5), (850e6, 45.5)]
    assert blocks.wp_from_lags(points) == pytest.approx(837.5e6)
    assert blocks.wp_from_lags(points[::-1]) == pytest.approx(837.5e6)
    # carried on beyond the runs, within the reach
    assert blocks.wp_from_lags([(800e6, 46.0), (850e6, 47.0)]) == pytest.approx(750e6)


@pytest.mark.parametrize("points", [
    [(800e6, 43.5)],
    [(800e6, 45.5), (850e6, 43.5)],
    [(800e6, 43.5), (800e6, 45.5)],
    [(800e6, math.nan), (850e6, 45.5)],
    [(800e6, 30.0), (850e6, 31.0)],
])
def test_wp_from_lags_fails_on_short_falling_or_far_lags(points):
    with pytest.raises(MeasureError):
        blocks.wp_from_lags(points)


def test_stage_error_is_the_worst_band_in_either_order():
    ring = {0: 800e6, 7: 500e6, 15: 350e6}
    first = {0: 808e6, 7: 495e6, 15: 364e6}
    second = {15: 364e6, 7: 495e6, 0: 808e6}
    for predicted in (first, second):
        assert model_bench.stage_error_pct(ring, predicted) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        model_bench.stage_error_pct(ring, {0: 800e6, 7: 500e6})
