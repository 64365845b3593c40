"""Known answers of the model bench's fits, its table and its parsing."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import icp_table  # noqa: E402
import model_bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

RL = 1500.0
VMID = 0.6
FRACTIONS = {"vlo": 0.35 / 1.2, "vmid": 0.5, "vhi": 0.85 / 1.2}


def ring_capacitance(band, vctrl, c0=120e-15, cu=14e-15, slope=-40e-15):
    return c0 + band * cu + slope * (vctrl - VMID)


def sweep(band, points=40, **kwargs):
    vctrl = np.linspace(0.31, 0.89, points)
    freq = 1 / (2 * math.pi * RL * ring_capacitance(band, vctrl, **kwargs))
    return vctrl, freq


def test_periods_of_a_known_sine():
    time = np.arange(0, 50e-9, 5e-12)
    f = 500e6
    vd = np.sin(2 * math.pi * f * time)
    vctrl = 0.3 + 1e7 * time
    current = np.full_like(time, -2e-6)  # 2 uA delivered while vctrl climbs 10 mV/ns
    rows = blocks.periods(time, vd, vctrl, current)
    assert rows[:, 1] == pytest.approx(f, rel=1e-3)
    # two periods a cycle, from rising and from falling crossings
    assert len(rows) == pytest.approx(2 * 50e-9 * f, abs=4)
    assert rows[:, 3] == pytest.approx(2e-6 / 1e7, rel=1e-3)
    assert np.all(np.diff(rows[:, 2]) > 0)


def test_periods_fail_without_a_ring():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError):
        blocks.periods(time, np.zeros_like(time) + 0.01 * time / 1e-8, time, time)


def test_local_line_recovers_a_parabola():
    x = np.linspace(0.31, 0.89, 60)
    y = 3.0 + 2.0 * (x - 0.5) - 7.0 * (x - 0.5) ** 2
    value, slope = blocks.local_line(x, y, 0.55, 0.05)
    assert value == pytest.approx(3.0 + 0.1 - 7.0 * 0.0025, rel=1e-9)
    assert slope == pytest.approx(2.0 - 14.0 * 0.05, rel=1e-9)


def test_local_line_widens_on_a_sparse_sweep():
    # 25 mV apart: five points within 50 mV, seven within 75 mV
    x = np.arange(0.3, 0.9, 0.025)
    y = 1.0 + 4.0 * (x - 0.6) + 9.0 * (x - 0.6) ** 2
    value, slope = blocks.local_line(x, y, 0.6, 0.05)
    assert value == pytest.approx(1.0, rel=1e-9)
    assert slope == pytest.approx(4.0, rel=1e-9)


def test_local_line_fails_on_a_short_one_sided_or_garbled_sweep():
    x = np.arange(0.3, 0.9, 0.04)
    y = 2.0 * x
    # 40 mV apart: five points within the widest 80 mV
    with pytest.raises(MeasureError):
        blocks.local_line(x, y, 0.6, 0.05)
    dense = np.linspace(0.31, 0.89, 60)
    with pytest.raises(MeasureError):
        blocks.local_line(dense[:5], dense[:5], 0.32, 0.05)
    with pytest.raises(MeasureError):
        blocks.local_line(dense, dense, 0.91, 0.05)
    garbled = dense.copy()
    garbled[30] = np.nan
    with pytest.raises(MeasureError):
        blocks.local_line(dense, garbled, 0.6, 0.05)
    with pytest.raises(MeasureError):
        blocks.local_line(dense, dense[:-1], 0.6, 0.05)


def ring_result(plan, f_of_time):
    """Period rows of a ring whose frequency follows f_of_time, over the whole plan."""
    rows, time = [], 0.5e-9
    while time < plan.time:
        period = 1 / f_of_time(time)
        rows.append((time + 0.5 * period, 1 / period, 0.6, math.nan))
        rows.append((time + period, 1 / period, 0.6, math.nan))
        time += period
    return {"plan": plan, "rows": np.array(rows)}


def test_sweeps_keep_whole_periods_and_need_enough_of_them():
    plan = blocks.ring_schedule(1.2, FRACTIONS)
    result = ring_result(plan, lambda t: 600e6)
    sweeps = blocks.sweeps_of(result)
    assert sorted(sweeps) == [0, 7, 15]
    for band, start, end in plan.sweeps:
        vctrl, freq = sweeps[band]
        # whole periods only: two a cycle, less the two that straddle each end
        assert 2 * 600e6 * (end - start) - 3 <= vctrl.size <= 2 * 600e6 * (end - start) - 1
    # a ring that runs at a tenth of the speed leaves too few periods in every sweep
    with pytest.raises(MeasureError):
        blocks.sweeps_of(ring_result(plan, lambda t: 60e6))


def test_sweep_ramps_give_enough_periods_near_every_point():
    """At the slowest frequency of each band, a 100 mV span of the ramp holds LOCAL_POINTS."""
    plan = blocks.ring_schedule(1.2, FRACTIONS)
    span = (FRACTIONS["vhi"] - FRACTIONS["vlo"]) * 1.2 + 2 * blocks.RAMP_MARGIN
    for band, start, end in plan.ramps:
        if band is None:
            continue
        rate = span / (end - start)
        assert 2 * blocks.SLOWEST_HZ[band] * 2 * blocks.LOCAL_WIDTH / rate >= blocks.LOCAL_POINTS
    # cost: the full run simulates under 300 ns, a reduced one under 100 ns
    assert plan.time < 300e-9
    assert blocks.ring_schedule(1.2, FRACTIONS, full=False).time < 100e-9


def test_varactor_table_recovers_c0_cu_and_slope():
    sweeps = {band: sweep(band) for band in (0, 7, 15)}
    fit = blocks.varactor_table(sweeps, RL, VMID, 0.34, 0.86)
    assert fit["c0"] == pytest.approx(120e-15, rel=1e-3)
    assert fit["cu"] == pytest.approx(14e-15, rel=1e-3)
    table = np.array(fit["cv_table"])
    grid = fit["cv_start"] + fit["cv_step"] * np.arange(table.size)
    assert table == pytest.approx(-40e-15 * (grid - VMID), abs=0.05e-15)


def test_varactor_table_needs_two_bands_and_a_falling_frequency():
    with pytest.raises(MeasureError):
        blocks.varactor_table({0: sweep(0)}, RL, VMID, 0.34, 0.86)
    swapped = {0: sweep(15), 15: sweep(0)}
    with pytest.raises(MeasureError):
        blocks.varactor_table(swapped, RL, VMID, 0.34, 0.86)


def test_model_frequency_and_kvco_follow_the_table():
    sweeps = {band: sweep(band) for band in (0, 7, 15)}
    fit = blocks.varactor_table(sweeps, RL, VMID, 0.34, 0.86)
    params = {"rl": RL, "ring_factor": 1.0, "t_nom": 27.0, "vmid": VMID, **fit}
    for band in (0, 5, 15):
        expected = 1 / (2 * math.pi * RL * ring_capacitance(band, 0.5))
        assert model_bench.frequency(params, band, 0.5) == pytest.approx(expected, rel=1e-3)
    # Kvco positive: less capacitance at a higher vctrl
    kvco = model_bench.kvco_at(params, 7, VMID)
    expected = 2 * math.pi * RL * model_bench.frequency(params, 7, VMID) ** 2 * 40e-15
    assert kvco == pytest.approx(expected, rel=2e-3)


def test_local_kvco_from_the_slopes_of_the_swept_bands():
    # dC/dvctrl of -40 fF/V in band 0 and -20 fF/V in band 15, a parabola in vctrl in band 7
    sweeps = {0: sweep(0, points=60), 15: sweep(15, points=60, slope=-20e-15)}
    vctrl = np.linspace(0.31, 0.89, 60)
    c7 = ring_capacitance(7, vctrl, slope=-30e-15) + 50e-15 * (vctrl - VMID) ** 2
    sweeps[7] = (vctrl, 1 / (2 * math.pi * RL * c7))
    points = {"vlo": 0.35, "vmid": VMID, "vhi": 0.85}
    slopes = model_bench.varactor_slopes(sweeps, RL, points)
    assert slopes[0]["vhi"] == pytest.approx(-40e-15, rel=1e-3)
    assert slopes[15]["vlo"] == pytest.approx(-20e-15, rel=1e-3)
    assert slopes[7]["vlo"] == pytest.approx(-30e-15 + 100e-15 * (0.35 - VMID), rel=1e-3)
    assert slopes[7]["vhi"] == pytest.approx(-30e-15 + 100e-15 * (0.85 - VMID), rel=1e-3)
    params = {"rl": RL, "cv_slope": slopes}
    target = 500e6
    scale = 2 * math.pi * RL * target ** 2
    assert model_bench.local_kvco(params, 0, "vmid", target) == pytest.approx(scale * 40e-15, rel=1e-3)
    # band 11 lies 4/8 of the way from band 7 to band 15
    expected = scale * (0.5 * (30e-15 + 100e-15 * (VMID - 0.85)) + 0.5 * 20e-15)
    assert model_bench.local_kvco(params, 11, "vhi", target) == pytest.approx(expected, rel=1e-3)


def test_model_error_against_the_sweeps():
    sweeps = {band: sweep(band) for band in (0, 7, 15)}
    fit = blocks.varactor_table(sweeps, RL, VMID, 0.34, 0.86)
    params = {"rl": RL, "ring_factor": 1.0, "t_nom": 27.0, "vlo": 0.35, "vmid": VMID, "vhi": 0.85, **fit}
    assert model_bench.model_error_pct(params, sweeps) < 0.01
    # band 15 measured 2% faster than the model
    vctrl, freq = sweeps[15]
    sweeps[15] = (vctrl, freq * 1.02)
    assert model_bench.model_error_pct(params, sweeps) == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-3)
    with pytest.raises(MeasureError):
        model_bench.model_error_pct(params, {0: (vctrl[:3], freq[:3])})


def test_kvco_edge_ratio_picks_the_flattest_edge_in_either_order():
    vctrl = np.linspace(0.31, 0.89, 60)
    # slope 1 at vmid, 0.8 at vlo and 0.5 at vhi (quadratic in vctrl)
    def curve(band, low, high):
        a = (high - low) / (2 * 0.25)
        b = (high + low - 2) / (2 * 0.25 ** 2)
        x = vctrl - VMID
        return vctrl, 500e6 + 1e8 * (x + a * x ** 2 / 2 + b * x ** 3 / 3)
    first = {0: curve(0, 0.8, 0.5), 15: curve(15, 0.9, 0.95)}
    second = {0: curve(0, 0.9, 0.95), 15: curve(15, 0.8, 0.5)}
    for sweeps in (first, second):
        assert model_bench.kvco_edge_ratio(sweeps, 1.2, FRACTIONS) == pytest.approx(0.5, abs=0.02)


def test_trim_lsb_from_duty_sums():
    assert blocks.trim_lsb(100.4, 100.4 + 2 * 16 * 0.15) == pytest.approx(0.15)
    with pytest.raises(MeasureError):
        blocks.trim_lsb(100.4 + 1.0, 100.4)


def test_duty_of_a_known_pulse():
    time = np.arange(0, 40e-9, 2e-12)
    period = 2e-9
    value = ((time % period) < 0.55 * period).astype(float) * 1.2
    assert blocks.duty(time, value, 0.6) == pytest.approx(55.0, abs=0.2)


def test_track_curve_against_ramp_time():
    points = [(g, 300e-15 + 10e-15 * min(max((g - 0.45) / 0.2, 0), 1)) for g in np.linspace(0.3, 0.8, 21)]
    time = np.linspace(0, 30e-6, 3001)
    # gate rises 1.2 V in 20 us from 1 us, then the run stops at 30 us
    gate = np.clip((time - 1e-6) / 20e-6, 0, 1) * 1.2
    ramp, curve = blocks.track_curve(points, 300e-15, time, gate, 1e-6, fractions=11)
    assert ramp == pytest.approx(18e-6, rel=1e-2)
    # the gate passes 0.45 V at 7.5 us (0.42 of the ramp) and 0.65 V at 10.8 us (0.6)
    assert curve[:4] == pytest.approx([0, 0, 0, 0])
    assert curve[5] == pytest.approx((0.5 * 1.08 - 0.45) / 0.2, abs=0.02)
    assert curve[7:] == pytest.approx([1, 1, 1, 1])


def test_printed_value_must_be_there_and_a_number():
    assert blocks.printed("a = 1\nup_ps = 399.5\n", "up_ps") == 399.5
    with pytest.raises(MeasureError):
        blocks.printed("a = 1\n", "up_ps")
    with pytest.raises(MeasureError):
        blocks.printed("up_ps = nan\n", "up_ps")
    with pytest.raises(MeasureError):
        blocks.printed("up_ps = fast\n", "up_ps")


def test_window_fractions_from_the_ring_deck(tmp_path):
    deck = tmp_path / "ring.sp"
    deck.write_text(".param vlo={0.3*vdd} vhi={0.7 * vdd} vmid={0.5*vdd}\n.param vc1={load ? vlo-dv : vlo}\n")
    assert model_bench.window_fractions(deck) == {"vlo": 0.3, "vmid": 0.5, "vhi": 0.7}


@pytest.mark.parametrize("text", [
    ".param vlo={0.3*vdd} vmid={0.5*vdd}\n",
    ".param vlo={0.7*vdd} vhi={0.3*vdd} vmid={0.5*vdd}\n",
    ".param vlo={0.3.1*vdd} vhi={0.7*vdd} vmid={0.5*vdd}\n",
    ".param vlo={0.3*vdd} vhi={0.7*vdd} vmid={0.5*vdd}\n.param vlo={0.25*vdd}\n",
    ".param vlo={0.3*vdd} vhi={1.7*vdd} vmid={0.5*vdd}\n",
    ".param vlo=0.35 vhi=0.85 vmid=0.6\n",
])
def test_window_fractions_fail_clearly(tmp_path, text):
    deck = tmp_path / "ring.sp"
    deck.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.window_fractions(deck)


def test_window_fractions_without_the_deck(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.window_fractions(tmp_path / "ring.sp")


def test_icp_table_round_trip(tmp_path):
    rows = [[band + 5, band + 20, band + 40] for band in range(16)]
    path = tmp_path / "table.svh"
    path.write_text(icp_table.render(rows, "test"))
    table = model_bench.read_icp_table(path)
    assert table[(0, 8)] == 5 and table[(15, 12)] == 55 and table[(3, 10)] == 23
    path.write_text(icp_table.render(rows, "test").replace("// band 7", "// band seven"))
    with pytest.raises(MeasureError):
        model_bench.read_icp_table(path)


def test_codes_interpolate_along_the_band_and_stay_in_range():
    points = {8: [(12, 30.0), (14, 50.0)], 10: [(6, 2.0)], 12: [(2, 80.0), (2, 90.0)]}
    rows = icp_table.codes_from_points(points)
    assert [row[0] for row in rows[11:16]] == [30, 30, 40, 50, 50]
    assert all(row[1] == 5 for row in rows)
    assert all(row[2] == 62 for row in rows)
    with pytest.raises(ValueError):
        icp_table.codes_from_points({8: [], 10: [(1, 20.0)], 12: [(1, 20.0)]})


def test_linear_coefficient_sign_and_size():
    points = [(-40.0, 1 - 67 * 2e-4), (125.0, 1 + 98 * 2e-4)]
    assert model_bench.linear_coefficient(points, 27.0, 1.0) == pytest.approx(2e-4, rel=1e-6)
    points = [(-40.0, 1 + 67 * 2e-4), (125.0, 1 - 98 * 2e-4)]
    assert model_bench.linear_coefficient(points, 27.0, 1.0) == pytest.approx(-2e-4, rel=1e-6)
    with pytest.raises(MeasureError):
        model_bench.linear_coefficient([(27.0, 1.0)], 27.0, 1.0)
