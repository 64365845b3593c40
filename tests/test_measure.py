import math
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
F_REF = 50e6
T_REF = 1 / F_REF


# Synthetic signals

def clock_wave(time, rising, period, rise=100e-12, high=VDD, falling=None):
    """Trapezoid clock with 50% crossings at rising and falling (default rising + period / 2)."""
    if falling is None:
        falling = np.asarray(rising) + 0.5 * period
    corners_t = []
    corners_v = []
    for edge, fall in zip(rising, falling):
        corners_t += [edge - rise / 2, edge + rise / 2, fall - rise / 2, fall + rise / 2]
        corners_v += [0.0, high, high, 0.0]
    return np.interp(time, corners_t, corners_v, left=0.0, right=0.0)


def band_table(scale=None, slope=0.2, curve=0.0, first=750.0, step=0.95,
               window=(0.35, 0.40, 0.60, 0.80, 0.85)):
    """Bands 0..15 with f = F_b (1 + slope x + curve x^2), x = vctrl - 0.6 V."""
    scale = scale or {}
    bands = {}
    for band in range(16):
        vctrl = np.array(window)
        x = vctrl - 0.6
        level = first * step ** band * scale.get(band, 1.0)
        bands[band] = (vctrl, level * (1 + slope * x + curve * x * x))
    return bands


def write_bands(path, bands):
    with open(path, "w") as handle:
        handle.write("# band vctrl freq_mhz\n")
        for band in sorted(bands):
            for vctrl, freq in zip(*bands[band]):
                handle.write(f"{band} {vctrl:.4f} {freq:.6f}\n")


# Edges

def test_rising_and_falling_edges_known_times():
    time = np.arange(0, 100e-9, 10e-12)
    period = 4e-9
    rising = 3e-9 + period * np.arange(20) + 1.234e-12
    wave = clock_wave(time, rising, period)
    found = measure.rising_edges(time, wave)
    assert found == pytest.approx(rising, abs=1e-15)
    falling = measure.falling_edges(time, wave)
    assert falling == pytest.approx(rising + period / 2, abs=1e-15)


def test_given_threshold_moves_crossing_along_ramp():
    time = np.arange(0, 20e-9, 10e-12)
    wave = clock_wave(time, [5e-9], 8e-9, rise=200e-12)
    # ramp of 200 ps over 1.2 V: 0.9 V is 50 ps after the midpoint
    assert measure.rising_edges(time, wave, threshold=0.9)[0] == pytest.approx(5.05e-9, abs=1e-15)
    assert measure.falling_edges(time, wave, threshold=0.9)[0] == pytest.approx(8.95e-9, abs=1e-15)


def test_ripple_on_slow_edge_gives_one_edge():
    # 30 mV ripple at 5 GHz on a 0.6 V/ns ramp crosses the midpoint several times
    time = np.linspace(0, 10e-9, 20001)
    wave = np.clip((time - 2e-9) * 0.6e9, 0, VDD) - 0.03 * np.sin(2 * math.pi * 5e9 * time)
    wave[time > 6e-9] = 0.0
    raw = np.count_nonzero((wave[:-1] < 0.6) & (wave[1:] >= 0.6))
    assert raw >= 2
    edges = measure.rising_edges(time, wave)
    assert edges.size == 1
    assert edges[0] == pytest.approx(3e-9, abs=60e-12)


def test_start_up_part_left_out_of_threshold():
    time = np.arange(0, 100e-9, 10e-12)
    wave = clock_wave(time, 20e-9 + 10e-9 * np.arange(8), 10e-9)
    # a 3 V start-up spike would pull the midpoint to 1.5 V
    wave[time < 2e-9] = 3.0
    edges = measure.rising_edges(time, wave)
    assert edges == pytest.approx(20e-9 + 10e-9 * np.arange(8), abs=1e-15)


def test_flat_signal_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.rising_edges(time, np.full(11, 0.6))


def test_unequal_arrays_fail():
    with pytest.raises(MeasureError):
        measure.rising_edges(np.arange(10.0), np.arange(9.0))


# wrdata

def write_wrdata(path, time, columns, header=None):
    with open(path, "w") as handle:
        if header:
            handle.write(" ".join(header) + "\n")
        for row in range(time.size):
            fields = []
            for column in columns:
                fields += [f"{time[row]:.8e}", f"{column[row]:.8e}"]
            handle.write(" " + "  ".join(fields) + " \n")


def test_read_wrdata_pairs(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = tmp_path / "two.dat"
    write_wrdata(path, time, [time * 2, -time])
    scale, values = measure.read_wrdata(path, ["a", "b"])
    assert scale == pytest.approx(time)
    assert values["a"] == pytest.approx(2 * time)
    assert values["b"] == pytest.approx(-time)


def test_read_wrdata_ngspice_header():
    # case file written by ngspice wrdata with wr_vecnames set
    scale, values = measure.read_wrdata(CASES / "wrdata_vecnames.dat", ["a", "b"])
    assert scale.size == 5
    assert values["a"][2] == pytest.approx(2.4e-2)
    assert values["b"][2] == pytest.approx(3.59520599e-05)


def test_read_wrdata_header_in_other_order_fails():
    with pytest.raises(MeasureError, match="expected b"):
        measure.read_wrdata(CASES / "wrdata_vecnames.dat", ["b", "a"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_wrdata(tmp_path / "none.dat", ["a"])


def test_read_wrdata_wrong_column_count_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = tmp_path / "three.dat"
    write_wrdata(path, time, [time, time, time])
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(path, ["a", "b"])


@pytest.mark.parametrize("text", [
    "",
    " 0 1 0 2\n",
    " 0 1 0 2\n 1e-9 1 1e-9 x\n",
    " 0 1 0 2\n 1e-9 1 1e-9\n",
    " 0 1 0 2\n 1e-9 nan 1e-9 2\n",
    " 0 1 0 2\n 1e-9 1 2e-9 2\n",
    " 1e-9 1 1e-9 2\n 0 1 0 2\n",
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])


# Phase error

def test_phase_error_sign_and_value():
    ref = 5e-9 + T_REF * np.arange(10)
    late = measure.phase_errors(ref, ref + 300e-12)
    assert late[0] == pytest.approx(ref)
    assert late[1] == pytest.approx(np.full(10, 300e-12), abs=1e-18)
    early = measure.phase_errors(ref, ref - 300e-12)[1]
    assert early == pytest.approx(np.full(10, -300e-12), abs=1e-18)


def test_phase_error_picks_nearest_div_edge():
    ref = T_REF * np.arange(1, 6)
    # div at twice the rate: the nearest edge is 2 ns late, not 8 ns early
    div = np.sort(np.concatenate([ref + 2e-9, ref + 12e-9]))
    assert measure.phase_errors(ref, div)[1] == pytest.approx(np.full(5, 2e-9), abs=1e-18)


def test_phase_error_skips_ref_without_div():
    ref = T_REF * np.arange(1, 7)
    div = np.delete(ref + 1e-9, 2)
    div[3] += 9.5e-9
    times, errors = measure.phase_errors(ref, div)
    assert times == pytest.approx(ref[[0, 1, 3, 5]])
    assert errors == pytest.approx(np.full(4, 1e-9), abs=1e-18)


def test_phase_error_needs_periodic_ref():
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0], [0.0])
    with pytest.raises(MeasureError):
        measure.phase_errors([0, 20e-9, 45e-9], [0, 20e-9, 45e-9])


# Reference spur

def modulated_edges(beta, f_out=500e6, f_mod=F_REF, cycles=20, phase=0.3, drift=0.0):
    count = int(round(cycles * f_out / F_REF))
    ideal = np.arange(count) / (f_out * (1 + drift)) + 7e-9
    amplitude = beta / (2 * math.pi * f_out)
    return ideal + amplitude * np.sin(2 * math.pi * f_mod * ideal + phase)


def test_spur_known_modulation():
    # beta 0.02 rad gives sidebands of beta / 2, -40 dBc
    assert measure.spur_dbc(modulated_edges(0.02), F_REF) == pytest.approx(-40.0, abs=0.05)
    assert measure.spur_dbc(modulated_edges(0.04), F_REF) == pytest.approx(-33.98, abs=0.05)
    edges = modulated_edges(0.002, f_out=600e6, phase=2.0, drift=1e-4)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-60.0, abs=0.05)


def test_spur_ignores_other_tones():
    # a 25 MHz tone leaks only through the straight-line fit
    edges = modulated_edges(0.02, f_mod=25e6)
    assert measure.spur_dbc(edges, F_REF) < -80


def test_spur_of_clean_clock_is_floor_or_below():
    edges = 1e-9 + np.arange(200) * 2e-9
    assert measure.spur_dbc(edges, F_REF) <= -150


def test_spur_partial_period_left_out():
    # 205 edges: the last five lie past 20 whole reference periods and are
    # shifted, so they must not count
    edges = modulated_edges(0.02, cycles=20.5)
    edges[200:] += 30e-12
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-40.0, abs=0.01)


def test_spur_fails_on_missing_edge_and_short_record():
    edges = np.delete(modulated_edges(0.02), 50)
    with pytest.raises(MeasureError):
        measure.spur_dbc(edges, F_REF)
    with pytest.raises(MeasureError):
        measure.spur_dbc(modulated_edges(0.02)[:3], F_REF)


# Ring bands

def test_band_figures_known_table():
    figures = measure.band_figures(band_table())
    # F_b = 750 * 0.95^b, +-5% over the window
    assert figures["fmax_mhz"] == pytest.approx(750 * 1.05)
    assert figures["fmin_mhz"] == pytest.approx(750 * 0.95 ** 15 * 0.95)
    assert figures["overlap_pct"] == pytest.approx(5.0)
    assert figures["kvco"][0] == pytest.approx(150.0)
    assert figures["kvco"][15] == pytest.approx(150.0 * 0.95 ** 15)
    assert figures["kvco_local_ratio_min"] == pytest.approx(1.0)


@pytest.mark.parametrize("scale", [{2: 0.99, 13: 0.993}, {2: 0.993, 13: 0.99}])
def test_overlap_takes_least_pair(scale):
    # scaling band k by 0.99 leaves 100 * (0.99 * 1.05 - 1) % for pair k-1, k
    figures = measure.band_figures(band_table(scale=scale))
    assert figures["overlap_pct"] == pytest.approx(100 * (0.99 * 1.05 - 1))


def test_range_at_either_window_edge():
    # band 15 falling with vctrl: its lowest point is at vhi
    bands = band_table()
    vctrl, freq = bands[15]
    level = 750 * 0.95 ** 15 * 0.95
    bands[15] = (vctrl, level * (1 - 0.05 * (vctrl - 0.6)))
    vctrl, freq = bands[0]
    bands[0] = (vctrl, 750 * 1.06 * (1 - 0.05 * (vctrl - 0.6)))
    figures = measure.band_figures(bands)
    assert figures["fmin_mhz"] == pytest.approx(level * (1 - 0.05 * 0.25))
    assert figures["fmax_mhz"] == pytest.approx(750 * 1.06 * (1 + 0.05 * 0.25))


@pytest.mark.parametrize("curve", [0.2, -0.2])
def test_local_kvco_both_ends(curve):
    # x^2 adds -0.45 curve at vlo and +0.45 curve at vhi to the local slope
    figures = measure.band_figures(band_table(curve=curve))
    slow = 750 * 0.95 ** 15
    low, middle, high = figures["kvco_local"][15]
    assert middle == pytest.approx(slow * 0.2)
    assert low == pytest.approx(slow * (0.2 - 0.45 * curve))
    assert high == pytest.approx(slow * (0.2 + 0.45 * curve))
    assert figures["kvco"][15] == pytest.approx(slow * 0.2)
    assert figures["kvco_local_min_mhz_per_v"] == pytest.approx(slow * 0.11)
    assert figures["kvco_local_max_mhz_per_v"] == pytest.approx(750 * 0.29)
    assert figures["kvco_local_ratio_min"] == pytest.approx(0.55)


def test_band_order_swapped_fails():
    bands = band_table()
    bands[6], bands[7] = bands[7], bands[6]
    with pytest.raises(MeasureError, match="band 6 to 7"):
        measure.band_figures(bands)


def test_bands_missing_or_uneven_fail():
    bands = band_table()
    del bands[4]
    with pytest.raises(MeasureError, match="gaps"):
        measure.band_figures(bands)
    bands = band_table()
    bands[3] = (bands[3][0][:-1], bands[3][1][:-1])
    with pytest.raises(MeasureError, match="other vctrl"):
        measure.band_figures(bands)


def test_flat_band_fails():
    bands = band_table()
    vctrl, freq = bands[9]
    bands[9] = (vctrl, np.full(vctrl.size, freq[2]))
    with pytest.raises(MeasureError, match="does not tune"):
        measure.band_figures(bands)


def test_read_bands_case_file():
    bands = measure.read_bands(CASES / "ring_bands_tt.txt")
    assert sorted(bands) == list(range(16))
    figures = measure.band_figures(bands)
    assert figures["fmax_mhz"] == pytest.approx(787.5, abs=1e-3)
    assert figures["overlap_pct"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("line, message", [
    ("3 0.35", "expected 'band vctrl freq_mhz'"),
    ("3 0.35 500 7", "expected 'band vctrl freq_mhz'"),
    ("three 0.35 500", "expected 'band vctrl freq_mhz'"),
    ("3.5 0.62 500", "not a band number"),
    ("-1 0.62 500", "not a band number"),
    ("3 0.62 -500", "bad vctrl or frequency"),
    ("3 0.62 nan", "bad vctrl or frequency"),
    ("3 0.35 500", "repeats a vctrl point"),
])
def test_read_bands_garbled_fails(tmp_path, line, message):
    path = tmp_path / "bands.txt"
    write_bands(path, band_table())
    with open(path, "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(MeasureError, match=message):
        measure.read_bands(path)


def test_read_bands_missing_or_empty_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_bands(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("# nothing\n")
    with pytest.raises(MeasureError, match="no band"):
        measure.read_bands(tmp_path / "empty.txt")


# Oscillator fit

def test_average_of_a_ramp_and_outside_record():
    time = np.linspace(0, 10e-9, 101)
    assert measure.average(time, 2 * time / 10e-9, 2.55e-9, 7.55e-9) == pytest.approx(1.01, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.average(time, time, 5e-9, 11e-9)


def fit_record(freq_a=500e6, freq_b=510e6, v_a=0.58, v_b=0.62, cload=400e-15, leak=2e-9):
    """Ring output at freq_a, a vctrl ramp from v_a to v_b over 12 to 14 periods with the frequency
    following it, then freq_b; the source current charges cload and feeds a leak."""
    period = 1 / freq_a
    time = np.arange(0, 24 * period, 5e-12)
    ramp = np.clip((time - 12 * period) / (2 * period), 0, 1)
    vctrl = v_a + (v_b - v_a) * ramp
    freq = freq_a + (freq_b - freq_a) * ramp
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(time))))
    vd = 0.4 * np.sin(phase)
    current = -(cload * np.gradient(vctrl, time) + leak)
    return time, vd, vctrl, current, period


@pytest.mark.parametrize("freq_b, kvco", [(510e6, 250e6), (490e6, -250e6)])
def test_oscillator_fit_known_answers_either_slope(freq_b, kvco):
    time, vd, vctrl, current, period = fit_record(freq_b=freq_b)
    found = measure.oscillator_fit(time, vd, vctrl, current, 12 * period, 16 * period)
    assert found["freq_a"] == pytest.approx(500e6, rel=1e-5)
    assert found["freq_b"] == pytest.approx(freq_b, rel=1e-5)
    assert found["kvco"] == pytest.approx(kvco, rel=1e-3)
    assert found["cvctrl"] == pytest.approx(400e-15, rel=1e-3)


def test_oscillator_fit_needs_periods_a_step_and_a_capacitance():
    time, vd, vctrl, current, period = fit_record()
    with pytest.raises(MeasureError):
        measure.oscillator_fit(time, vd, vctrl, current, 12 * period, 21 * period)
    with pytest.raises(MeasureError):
        measure.oscillator_fit(time, vd, np.full_like(vctrl, 0.6), current, 12 * period, 16 * period)
    with pytest.raises(MeasureError):
        measure.oscillator_fit(time, vd, vctrl, -current, 12 * period, 16 * period)


# Divider edge

def test_divider_edge_known_delay_and_rise():
    time = np.arange(0, 200e-9, 2e-12)
    ph0 = 1e-9 + 2e-9 * np.arange(100)
    div = ph0[::10] + 450e-12
    ph0_wave = clock_wave(time, ph0, 2e-9, rise=50e-12)
    div_wave = clock_wave(time, div, 20e-9, rise=100e-12)
    delay, rise = measure.divider_edge(time, div_wave, ph0_wave, 30e-9)
    assert delay == pytest.approx(450e-12, abs=1e-12)
    assert rise == pytest.approx(80e-12, abs=2e-12)


def test_divider_edge_without_edges_fails():
    time = np.arange(0, 60e-9, 2e-12)
    ph0_wave = clock_wave(time, 1e-9 + 2e-9 * np.arange(30), 2e-9)
    with pytest.raises(MeasureError):
        measure.divider_edge(time, clock_wave(time, [10e-9], 20e-9), ph0_wave, 30e-9)
    with pytest.raises(MeasureError):
        measure.divider_edge(time, np.zeros_like(time), ph0_wave, 30e-9)
