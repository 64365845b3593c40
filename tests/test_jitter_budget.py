"""Known answers of the jitter budget and the jitter bench's own reading of its runs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import jitter_bench  # noqa: E402
import jitter_budget as budget  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
Q_MAX = 40e-15
OFFSETS = np.array([1e5, 1e6, 1e7])


def phases(count=24):
    return 2 * math.pi * np.arange(count) / count


# Phase noise of the free-running ring

def test_sinusoidal_isf_gives_hajimiris_white_phase_noise():
    gamma = 0.6 * np.sin(phases())
    density = 2e-23
    found = budget.ring_phase_noise(OFFSETS, gamma, np.full(24, density), np.zeros(24), Q_MAX, 1)
    # Gamma_rms = 0.6 / sqrt(2)
    expected = 0.18 * density / (2 * Q_MAX ** 2 * (2 * math.pi * OFFSETS) ** 2)
    assert found == pytest.approx(expected, rel=0.01)
    assert budget.hajimiri_white(OFFSETS, 0.6 / math.sqrt(2), density, Q_MAX) == pytest.approx(expected, rel=1e-9)


def test_every_stage_adds_its_own_noise():
    gamma = 0.6 * np.sin(phases())
    one = budget.ring_phase_noise(OFFSETS, gamma, np.full(24, 2e-23), np.zeros(24), Q_MAX, 1)
    four = budget.ring_phase_noise(OFFSETS, gamma, np.full(24, 2e-23), np.zeros(24), Q_MAX, 4)
    assert four == pytest.approx(4 * one, rel=1e-12)


def test_noise_modulation_weights_the_isf_where_the_noise_is():
    # the same mean noise counts more where Gamma is large
    x = phases()
    gamma = 0.6 * np.sin(x)
    mask = np.abs(np.sin(x)) > 0.7
    peaked = np.where(mask, 2e-23, 0.0)
    even = np.full(24, 2e-23 * np.mean(mask))
    ratio = (budget.ring_phase_noise(OFFSETS, gamma, peaked, np.zeros(24), Q_MAX, 1)
             / budget.ring_phase_noise(OFFSETS, gamma, even, np.zeros(24), Q_MAX, 1))
    expected = np.mean(np.sin(x) ** 2 * mask) / (np.mean(mask) * np.mean(np.sin(x) ** 2))
    assert ratio == pytest.approx(expected, rel=1e-9)
    assert expected > 1.3


def test_flicker_upconverts_through_the_isf_mean():
    x = phases()
    flicker = np.full(24, 1e-16)
    plain = budget.ring_phase_noise(OFFSETS, 0.5 * np.sin(x), np.zeros(24), flicker, Q_MAX, 1)
    assert np.all(plain < 1e-12 * budget.ring_phase_noise(OFFSETS, 0.2 + 0.5 * np.sin(x), np.zeros(24), flicker, Q_MAX, 1))
    found = budget.ring_phase_noise(OFFSETS, 0.2 + 0.5 * np.sin(x), np.zeros(24), flicker, Q_MAX, 1)
    expected = 0.04 * 1e-16 / OFFSETS / (2 * Q_MAX ** 2 * (2 * math.pi * OFFSETS) ** 2)
    assert found == pytest.approx(expected, rel=1e-6)
    # 1/f^3 below the corner
    assert found[0] / found[1] == pytest.approx(1000, rel=1e-6)


def test_phase_noise_refuses_unequal_or_negative_inputs():
    with pytest.raises(budget.BudgetError):
        budget.ring_phase_noise(OFFSETS, np.ones(24), np.ones(12), np.zeros(24), Q_MAX, 4)
    with pytest.raises(budget.BudgetError):
        budget.ring_phase_noise(OFFSETS, np.ones(24), -np.ones(24), np.zeros(24), Q_MAX, 4)
    with pytest.raises(budget.BudgetError):
        budget.ring_phase_noise(OFFSETS, np.array([0.1, math.nan]), np.ones(2), np.zeros(2), Q_MAX, 4)


# Impulse sensitivity from kicks

def synthetic_crossings(period, kicks, shifts, drift=0.0, settle_error=0.0):
    """Crossings of a clock whose phase steps by `shifts` at `kicks`, with a period that grows by
    `drift` a crossing, and crossings within one period after a kick off by settle_error."""
    half = period / 2
    times, rising = [], []
    for j in range(200):
        t = j * half + drift * j * j
        steps = [s for k, s in zip(kicks, shifts) if k < t]
        t += sum(steps)
        if any(0 < t - k < period for k in kicks):
            t += settle_error
        times.append(t)
        rising.append(j % 2 == 0)
    return np.array(times), np.array(rising)


def test_kick_shifts_recover_steps_of_both_signs_under_a_drift():
    period = 2e-9
    kicks = np.array([20.3, 24.1, 27.9, 31.6]) * 1e-9
    shifts = np.array([3e-12, -2e-12, 5e-12, -1e-12])
    crossings, rising = synthetic_crossings(period, kicks, shifts, drift=2e-16)
    found, half, residual = budget.kick_shifts(crossings, rising, kicks, 1e-9, 20e-12, 14e-9, 40e-9)
    assert found == pytest.approx(shifts, abs=0.02e-12)
    assert half == pytest.approx(period / 2 + 2 * 2e-16 * 28, rel=1e-3)
    assert residual < 0.01e-12


def test_kick_shifts_skip_the_settling_after_a_kick():
    period = 2e-9
    kicks = np.array([20.3, 25.3, 30.4]) * 1e-9
    shifts = np.array([3e-12, -2e-12, 5e-12])
    crossings, rising = synthetic_crossings(period, kicks, shifts, settle_error=1e-12)
    found, _, _ = budget.kick_shifts(crossings, rising, kicks, 1.05 * period, 20e-12, 14e-9, 38e-9, drift=1)
    assert found == pytest.approx(shifts, abs=0.01e-12)
    # read too early, the settling error is taken for part of the shift
    early, _, _ = budget.kick_shifts(crossings, rising, kicks, 0.1 * period, 20e-12, 14e-9, 38e-9, drift=1)
    assert np.max(np.abs(early - shifts)) > 0.2e-12


def test_kick_shifts_fail_on_a_missing_crossing_or_a_short_stretch():
    period = 2e-9
    kicks = np.array([20.3, 24.1]) * 1e-9
    crossings, rising = synthetic_crossings(period, kicks, [1e-12, 1e-12])
    with pytest.raises(budget.BudgetError, match="alternate"):
        budget.kick_shifts(np.delete(crossings, 15), np.delete(rising, 15), kicks, 1e-9, 20e-12, 14e-9, 30e-9)
    with pytest.raises(budget.BudgetError, match="crossings between"):
        budget.kick_shifts(crossings, rising, np.array([20.3, 20.9]) * 1e-9, 1e-9, 20e-12, 14e-9, 30e-9)
    with pytest.raises(budget.BudgetError):
        budget.kick_shifts(crossings[::-1], rising[::-1], kicks, 1e-9, 20e-12, 14e-9, 30e-9)


def test_kick_phases_count_from_the_last_rising_crossing():
    rising = np.array([0.0, 2.0, 4.0, 6.0]) * 1e-9
    kicks = np.array([0.5, 3.5, 5.0]) * 1e-9
    assert budget.kick_phases(kicks, rising, 2e-9) == pytest.approx([math.pi / 2, 3 * math.pi / 2, math.pi])
    with pytest.raises(budget.BudgetError, match="no rising crossing"):
        budget.kick_phases(np.array([-1e-9]), rising, 2e-9)
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.kick_phases(np.array([9e-9]), rising, 2e-9)


def test_isf_sign_follows_the_charge_and_the_shift():
    period = 2e-9
    # 0.01 rad of advance for 1% of q_max gives Gamma = 1
    advance = -0.01 / (2 * math.pi) * period
    found = budget.isf_samples([advance, advance, -advance], [0.4e-15, -0.4e-15, 0.4e-15], period, 40e-15)
    assert found == pytest.approx([1.0, -1.0, -1.0])
    with pytest.raises(budget.BudgetError):
        budget.isf_samples([advance], [0.0], period, 40e-15)
    with pytest.raises(budget.BudgetError):
        budget.isf_samples([advance, advance], [0.4e-15], period, 40e-15)


def test_fourier_fit_gives_mean_and_rms():
    x = np.sort(np.random.default_rng(1).uniform(0, 2 * math.pi, 30))
    values = 0.1 + 0.5 * np.cos(x) - 0.3 * np.sin(2 * x)
    series = budget.fourier_fit(x, values, 3)
    assert series[0] == pytest.approx(0.1, abs=1e-12)
    assert budget.fourier_rms(series) == pytest.approx(math.sqrt(0.01 + 0.125 + 0.045), rel=1e-9)
    assert budget.fourier_value(series, [0.0]) == pytest.approx([0.6])
    with pytest.raises(budget.BudgetError):
        budget.fourier_fit(x[:5], values[:5], 3)


def test_sign_difference_sees_a_charge_squared_term():
    x = 2 * math.pi * (np.arange(20) * 17 / 20 % 1)
    positive = np.arange(20) % 2 == 0
    gamma = 0.5 * np.sin(x) + 0.1 * np.cos(3 * x)
    assert budget.sign_difference(x, gamma, positive, 4) < 1e-9
    # a positive kick reading 0.05 more and a negative one 0.05 less
    skewed = gamma + np.where(positive, 0.05, -0.05)
    rms = math.sqrt(0.125 + 0.005)
    assert budget.sign_difference(x, skewed, positive, 4) == pytest.approx(0.1 / rms, rel=1e-6)
    assert budget.sign_difference(x, gamma - np.where(positive, 0.05, -0.05), positive, 4) == pytest.approx(0.1 / rms, rel=1e-6)
    with pytest.raises(budget.BudgetError):
        budget.sign_difference(x, gamma, np.ones(20, bool), 4)


# Device noise

def test_noise_parts_split_white_and_flicker():
    freq, density = jitter_bench.read_noise(CASES / "jitter_noise.dat", "inoise")
    white, flicker = budget.noise_parts(freq, density, 1e8)
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert flicker == pytest.approx(1e-16, rel=1e-3)
    _, output = jitter_bench.read_noise(CASES / "jitter_noise.dat", "onoise")
    assert output == pytest.approx(4e6 * density, rel=1e-9)


def test_noise_parts_refuse_a_bad_sweep(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.noise_parts([1e3, 1e4], [1e-20, 1e-21], 1e4)
    with pytest.raises(budget.BudgetError):
        budget.noise_parts([1e3, 1e4, 1e5], [1e-20, -1e-21, 1e-22], 1e4)
    with pytest.raises(budget.BudgetError, match="outside"):
        budget.noise_parts([1e3, 1e4, 1e5], [1e-20, 1e-21, 1e-22], 1e6)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text((CASES / "jitter_noise.dat").read_text().replace("1.0049875621e-10", "nan", 1))
    with pytest.raises(MeasureError):
        jitter_bench.read_noise(garbled, "inoise")
    with pytest.raises(MeasureError):
        jitter_bench.read_noise(tmp_path / "missing.dat", "inoise")


# Loop shaping

LOOP = dict(icp=16e-6, kvco=300e6, ratio=10, r=20e3, c1=32e-12, c2=1e-12, reference=50e6)


def loop_gain(offsets):
    return budget.open_loop(np.asarray(offsets, dtype=float), **LOOP)


def test_high_pass_is_one_far_out_and_falls_at_40_db_a_decade_inside():
    hp = budget.high_pass(loop_gain([1e3, 1e4, 3e8]))
    assert hp[2] == pytest.approx(1.0, abs=0.01)
    assert hp[1] / hp[0] == pytest.approx(1e4, rel=0.05)
    assert hp[0] < 1e-4


def test_low_pass_tends_to_n_squared_inside_and_falls_outside():
    lp = budget.low_pass(loop_gain([1e3, 3e8]), 10)
    assert lp[0] == pytest.approx(100, rel=0.01)
    assert lp[1] < 1


def test_open_loop_refuses_a_negative_kvco():
    with pytest.raises(budget.BudgetError):
        budget.open_loop(np.array([1e6]), **(LOOP | {"kvco": -300e6}))


def test_cp_noise_keeps_duty_of_white_and_duty_squared_of_flicker():
    gain = loop_gain(OFFSETS)
    half = budget.cp_source(OFFSETS, 1e-23, 0.0, 0.5, 16e-6, gain, 10)
    quarter = budget.cp_source(OFFSETS, 1e-23, 0.0, 0.25, 16e-6, gain, 10)
    assert half == pytest.approx(2 * quarter, rel=1e-12)
    half = budget.cp_source(OFFSETS, 0.0, 1e-16, 0.5, 16e-6, gain, 10)
    quarter = budget.cp_source(OFFSETS, 0.0, 1e-16, 0.25, 16e-6, gain, 10)
    assert half == pytest.approx(4 * quarter, rel=1e-12)
    # referred to the input by 2 pi / Icp, then N^2 inside the loop
    inside = budget.cp_source(np.array([1e3]), 1e-23, 0.0, 1.0, 16e-6, loop_gain([1e3]), 10)
    assert inside[0] == pytest.approx((2 * math.pi / 16e-6) ** 2 * 1e-23 * 100, rel=0.02)
    with pytest.raises(budget.BudgetError):
        budget.cp_source(OFFSETS, 1e-23, 0.0, 1.5, 16e-6, gain, 10)


def test_vctrl_noise_turns_into_phase_through_kvco_over_f():
    far = np.array([3e8])
    found = budget.vctrl_source(far, np.array([1e-16]), 300e6, loop_gain(far))
    assert found[0] == pytest.approx((300e6 / 3e8) ** 2 * 1e-16, rel=0.02)


def test_reference_floor_is_n_squared_inside():
    found = budget.reference_source(-150, loop_gain([1e3]), 10)
    assert found[0] == pytest.approx(2e-15 * 100, rel=0.01)


# Integration

def test_white_phase_noise_integrates_to_its_rms():
    offsets = np.logspace(3, 8, 200)
    s_phi = np.full(offsets.size, 1e-12)
    found = budget.rms_jitter(offsets, s_phi, 500e6, 1e4, 25e6)
    expected = math.sqrt(1e-12 * (25e6 - 1e4)) / (2 * math.pi * 500e6)
    assert found == pytest.approx(expected, rel=1e-4)
    assert budget.rms_jitter(offsets, 4 * s_phi, 500e6, 1e4, 25e6) == pytest.approx(2 * found, rel=1e-9)
    assert budget.rms_jitter(offsets, s_phi, 1e9, 1e4, 25e6) == pytest.approx(found / 2, rel=1e-9)


def test_integration_needs_the_whole_band():
    offsets = np.logspace(5, 8, 50)
    with pytest.raises(budget.BudgetError, match="does not cover"):
        budget.rms_jitter(offsets, np.ones(50), 500e6, 1e4, 25e6)
    with pytest.raises(budget.BudgetError):
        budget.rms_jitter(np.logspace(3, 8, 50), np.ones(49), 500e6, 1e4, 25e6)


def test_rss_adds_unequal_parts_in_either_order():
    assert budget.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert budget.rss([4.0, 3.0]) == pytest.approx(5.0)
    assert budget.rss([1.0, 2.0, 2.0]) == pytest.approx(3.0)
    with pytest.raises(budget.BudgetError):
        budget.rss([])
    with pytest.raises(budget.BudgetError):
        budget.rss([1.0, math.nan])


# Bench: kick source and frozen points

def test_kick_source_carries_each_charge_into_s1p():
    times = np.array([10e-9, 12e-9])
    text = jitter_bench.kick_source(times, np.array([0.6e-15, -0.6e-15]))
    assert text.startswith("ikick s1n s1p pwl(")
    values = [float(v.rstrip("n")) * (1e-9 if v.endswith("n") else 1)
              for v in text.replace("ikick s1n s1p pwl(", "").replace("+", " ").replace(")", " ").split()]
    pairs = np.array(values).reshape(-1, 2)
    charge_first = np.trapezoid(pairs[:4, 1], pairs[:4, 0])
    charge_second = np.trapezoid(pairs[3:, 1], pairs[3:, 0])
    assert charge_first == pytest.approx(0.6e-15, rel=1e-4)
    assert charge_second == pytest.approx(-0.6e-15, rel=1e-4)


def test_frozen_points_sample_the_inputs_over_one_cycle():
    period = 2e-9
    time = np.linspace(0, 20e-9, 20001)
    data = {"s4n": 0.9 + 0.2 * np.sin(2 * math.pi * time / period + 0.3), "s4p": 0.9 - 0.2 * np.sin(2 * math.pi * time / period + 0.3),
            "s1p": 0.95 + 0.17 * np.sin(2 * math.pi * time / period), "vbn": np.full(time.size, 0.46)}
    rising = np.arange(1, 10) * period
    points = jitter_bench.frozen_points(time, data, rising, 15e-9, period)
    assert points["phases"][3] == pytest.approx(math.pi / 2)
    assert points["inp"] == pytest.approx(0.9 + 0.2 * np.sin(points["phases"] + 0.3), abs=1e-5)
    assert points["inn"] == pytest.approx(1.8 - points["inp"], abs=1e-9)
    assert points["amplitude"] == pytest.approx(0.17, rel=1e-3)
    assert points["vbn"] == pytest.approx(0.46)
    with pytest.raises(MeasureError):
        jitter_bench.frozen_points(time, data, rising, 1.5e-9, period)


# Plot table

def write_table(path, rows, names="offset_hz ring_free ring cp lpf bias ref total"):
    path.write_text("# estimate at tt, N = 10, L in dBc/Hz\n# " + names + "\n" + "\n".join(rows) + "\n")
    return path


def test_plot_table_reads_every_source(tmp_path):
    import plot_phase_noise
    path = write_table(tmp_path / "pn.dat", ["1e3 -40 -147 -111 -160 -119 -130 -110",
                                             "1e6 -100 -100 -118 -113 -97 -130 -95"])
    case, offsets, columns = plot_phase_noise.read_table(path)
    assert case == "estimate at tt, N = 10"
    assert offsets == pytest.approx([1e3, 1e6])
    assert columns["bias"] == pytest.approx([-119, -97]) and columns["total"] == pytest.approx([-110, -95])
    plot_phase_noise.plot(path, tmp_path / "pn.png", "caption")
    assert (tmp_path / "pn.png").stat().st_size > 1000


def test_plot_table_refuses_a_missing_column_or_value(tmp_path):
    import plot_phase_noise
    with pytest.raises(MeasureError, match="bias"):
        plot_phase_noise.read_table(write_table(tmp_path / "a.dat", ["1e3 -40 -147 -111 -160 -130 -110"] * 2,
                                                "offset_hz ring_free ring cp lpf ref total"))
    with pytest.raises(MeasureError):
        plot_phase_noise.read_table(write_table(tmp_path / "b.dat", ["1e3 -40 -147 -111 -160 -119 -130 nan"] * 2))
    with pytest.raises(MeasureError):
        plot_phase_noise.read_table(write_table(tmp_path / "c.dat", ["1e3 -40 -147 -111 -160 -119 -130"] * 2))
