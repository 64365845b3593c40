"""Edge, phase, spur and tuning-band measurements on ngspice output."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# Edges

def _swing(time, value, settle):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    start = time[0] + settle * (time[-1] - time[0])
    kept = value[time >= start]
    if kept.size < 2:
        raise MeasureError("nothing left after the start-up part")
    return time, value, float(kept.min()), float(kept.max())


def rising_edges(time, value, threshold=None, settle=0.1, hysteresis=0.1):
    """Times of rising crossings of threshold, linearly interpolated.

    The default threshold is the midpoint of min and max after the first
    settle fraction of the record. A crossing counts only after the signal
    has been below threshold minus half the hysteresis band (a fraction of
    the swing), so ringing on an edge gives one edge.
    """
    time, value, low, high = _swing(time, value, settle)
    if high - low <= 0:
        raise MeasureError("signal has no swing")
    if threshold is None:
        threshold = 0.5 * (low + high)
    rearm = threshold - 0.5 * hysteresis * (high - low)

    below = value[:-1] < threshold
    above = value[1:] >= threshold
    candidates = np.nonzero(below & above)[0]

    # samples under the re-arm level, counted up to each index
    low_count = np.cumsum(value < rearm)
    edges = []
    last = None
    for i in candidates:
        if last is None:
            armed = value[0] < threshold or low_count[i] > 0
        else:
            armed = low_count[i] > low_count[last]
        if not armed:
            continue
        v0, v1 = value[i], value[i + 1]
        t0, t1 = time[i], time[i + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
        last = i
    return np.array(edges)


def falling_edges(time, value, threshold=None, settle=0.1, hysteresis=0.1):
    value = -np.asarray(value, dtype=float)
    if threshold is not None:
        threshold = -threshold
    return rising_edges(time, value, threshold, settle, hysteresis)


# ngspice wrdata

def read_wrdata(path, names):
    """Read a wrdata file of (time, value) column pairs, one per name.

    Returns (time, {name: values}). A header row (wr_vecnames) is accepted
    when every value column names its vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    columns = 2 * len(names)
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} columns, expected {columns} "
                    f"for {' '.join(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                if rows or number > 1:
                    raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
                _check_header(path, fields, names)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: nan or inf in the data")
    time = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], time):
            raise MeasureError(f"{path}: time column of {names[k]} differs from {names[0]}")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def _check_header(path, fields, names):
    for k, name in enumerate(names):
        label = fields[2 * k + 1].lower()
        if name.lower() not in label:
            raise MeasureError(f"{path}: column {2 * k + 2} is {fields[2 * k + 1]}, expected {name}")


# Phase error

def reference_period(ref_edges):
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two reference edges")
    intervals = np.diff(ref_edges)
    period = (ref_edges[-1] - ref_edges[0]) / (ref_edges.size - 1)
    if np.any(np.abs(intervals - period) > 0.01 * period):
        raise MeasureError("reference edges are not periodic within 1%")
    return period


def phase_errors(ref_edges, div_edges):
    """Nearest div edge minus each ref edge, in seconds (positive: div lags).

    Ref edges with no div edge within half a reference period are left out.
    Returns (ref edge times, errors).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.sort(np.asarray(div_edges, dtype=float))
    period = reference_period(ref_edges)
    if div_edges.size == 0:
        return np.array([]), np.array([])

    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, div_edges.size - 1)
    before = np.clip(after - 1, 0, div_edges.size - 1)
    late = div_edges[after] - ref_edges
    early = div_edges[before] - ref_edges
    error = np.where(np.abs(late) <= np.abs(early), late, early)
    keep = np.abs(error) < 0.5 * period
    return ref_edges[keep], error[keep]


# Reference spur

SPUR_FLOOR_DBC = -200.0


def spur_dbc(out_edges, f_ref):
    """Reference spur of a clock from its rising edge times, in dBc.

    The time error of each edge against a straight-line fit is taken at
    f_ref over the largest whole number of reference periods that the edges
    span, then turned into a phase amplitude beta = 2 pi A f_out and into
    20 log10(beta / 2).
    """
    edges = np.asarray(out_edges, dtype=float)
    if edges.size < 4:
        raise MeasureError("fewer than four output edges for the spur")
    if not f_ref > 0:
        raise MeasureError("reference frequency must be positive")
    intervals = np.diff(edges)
    if np.any(intervals <= 0.5 * intervals.mean()) or np.any(intervals >= 1.5 * intervals.mean()):
        raise MeasureError("output edges are not one clock (an edge is missing or doubled)")
    f_out = (edges.size - 1) / (edges[-1] - edges[0])

    # A window short of a whole period by the modulation itself still
    # counts as whole, so the floor is taken with a 1% allowance.
    periods = math.floor(edges.size * f_ref / f_out + 0.01)
    if periods < 1:
        raise MeasureError("output edges span less than one reference period")
    count = min(edges.size, int(round(periods * f_out / f_ref)))
    edges = edges[:count]

    index = np.arange(count)
    slope, offset = np.polyfit(index, edges, 1)
    ideal = offset + slope * index
    error = edges - ideal
    component = 2.0 / count * np.sum(error * np.exp(-2j * math.pi * f_ref * ideal))
    amplitude = abs(component)
    if amplitude == 0:
        return SPUR_FLOOR_DBC
    beta = 2 * math.pi * amplitude / slope
    return 20 * math.log10(beta / 2)


# Ring tuning bands

def read_bands(path):
    """Read `band vctrl freq_mhz` lines into {band: (vctrl, freq)} sorted by vctrl."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    table = {}
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            try:
                if len(fields) != 3:
                    raise ValueError
                band_value, vctrl, freq = (float(field) for field in fields)
            except ValueError:
                raise MeasureError(f"{path}:{number}: expected 'band vctrl freq_mhz': {line.strip()}")
            band = int(round(band_value))
            if band != band_value or band < 0:
                raise MeasureError(f"{path}:{number}: band {fields[0]} is not a band number")
            if not (math.isfinite(vctrl) and math.isfinite(freq) and freq > 0):
                raise MeasureError(f"{path}:{number}: bad vctrl or frequency: {line.strip()}")
            table.setdefault(band, []).append((vctrl, freq))
    if not table:
        raise MeasureError(f"{path}: no band lines")
    bands = {}
    for band, points in table.items():
        points.sort()
        vctrl = np.array([p[0] for p in points])
        freq = np.array([p[1] for p in points])
        if np.any(np.diff(vctrl) <= 0):
            raise MeasureError(f"{path}: band {band} repeats a vctrl point")
        bands[band] = (vctrl, freq)
    return bands


def check_bands(bands, tolerance=1e-3):
    """Fail unless bands 0..K share their vctrl points and frequency falls with band."""
    numbers = sorted(bands)
    if numbers != list(range(len(numbers))):
        raise MeasureError(f"bands are not 0..{len(numbers) - 1} without gaps: {numbers}")
    if len(numbers) < 2:
        raise MeasureError("fewer than two bands")
    grid = bands[0][0]
    if grid.size < 3:
        raise MeasureError("fewer than three vctrl points a band")
    for band in numbers:
        vctrl = bands[band][0]
        if vctrl.size != grid.size or np.any(np.abs(vctrl - grid) > tolerance):
            raise MeasureError(f"band {band} has other vctrl points than band 0")
    for band in numbers[:-1]:
        faster = bands[band][1]
        slower = bands[band + 1][1]
        wrong = np.nonzero(slower >= faster)[0]
        if wrong.size:
            v = grid[wrong[0]]
            raise MeasureError(
                f"frequency does not fall from band {band} to {band + 1} at vctrl {v:.4g} V "
                f"({faster[wrong[0]]:.6g} to {slower[wrong[0]]:.6g} MHz)")


def band_figures(bands):
    """Range, overlap and Kvco figures of a checked band table."""
    check_bands(bands)
    numbers = sorted(bands)
    slowest = numbers[-1]
    vctrl = bands[0][0]
    vlo, vhi = vctrl[0], vctrl[-1]
    centre = 0.5 * (vlo + vhi)
    middle = int(np.argmin(np.abs(vctrl - centre)))
    if middle in (0, vctrl.size - 1) or abs(vctrl[middle] - centre) > 0.01:
        raise MeasureError(f"no vctrl point within 10 mV of the window middle {centre:.4g} V")

    figures = {
        "fmin_mhz": float(min(bands[slowest][1][0], bands[slowest][1][-1])),
        "fmax_mhz": float(max(bands[0][1][0], bands[0][1][-1])),
    }

    overlaps = []
    for band in numbers[:-1]:
        low = bands[band][1].min()
        high = bands[band + 1][1].max()
        overlaps.append(100 * (high - low) / low)
    figures["overlap_pct"] = float(min(overlaps))

    # Local slopes are neighbour differences. In the five-point table the
    # neighbours of vmid lie 0.2 V away, so that slope spans most of the window.
    kvco = {}
    local = {}
    for band in numbers:
        v, f = bands[band]
        kvco[band] = float((f[-1] - f[0]) / (v[-1] - v[0]))
        if kvco[band] == 0:
            raise MeasureError(f"band {band} does not tune between {vlo:.4g} and {vhi:.4g} V")
        local[band] = (
            float((f[1] - f[0]) / (v[1] - v[0])),
            float((f[middle + 1] - f[middle - 1]) / (v[middle + 1] - v[middle - 1])),
            float((f[-1] - f[-2]) / (v[-1] - v[-2])),
        )
    figures["kvco"] = kvco
    figures["kvco_local"] = local
    every_local = [s for values in local.values() for s in values]
    figures["kvco_local_min_mhz_per_v"] = min(every_local)
    figures["kvco_local_max_mhz_per_v"] = max(every_local)
    ratios = [s / kvco[band] for band, values in local.items() for s in values]
    figures["kvco_local_ratio_min"] = min(ratios)
    return figures


# Divider edge

def divider_edge(time, div, ph0, after):
    """Delay from the last ph0 rising edge to each div rising edge after `after` (median), and the
    10-90% rise time of div (median), from the whole top's own record."""
    time = np.asarray(time, dtype=float)
    div = np.asarray(div, dtype=float)
    div_edges = rising_edges(time, div)
    div_edges = div_edges[div_edges > after]
    ph0_edges = rising_edges(time, ph0)
    delays = []
    for edge in div_edges:
        before = ph0_edges[ph0_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise MeasureError(f"no div edge after {after * 1e9:g} ns with a ph0 edge ahead of it")
    low, high = float(np.min(div)), float(np.max(div))
    swing = high - low
    if swing <= 0:
        raise MeasureError("div does not switch")
    start = rising_edges(time, div, threshold=low + 0.1 * swing)
    end = rising_edges(time, div, threshold=low + 0.9 * swing)
    rises = []
    for edge in div_edges:
        first = start[(start <= edge) & (start > edge - 1e-9)]
        last = end[(end >= edge) & (end < edge + 1e-9)]
        if first.size and last.size:
            rises.append(last[0] - first[-1])
    if not rises:
        raise MeasureError("no whole div rising edge to time")
    return float(np.median(delays)), float(np.median(rises))


# Oscillator fit

def average(time, value, start, end):
    """Time average of a sampled signal over [start, end], interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"average from {start:.4g} to {end:.4g} s lies outside the record")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (end - start))


def _whole_periods(edges, start, end, periods, first):
    kept = edges[(edges >= start) & (edges <= end)]
    if kept.size < periods + 1:
        raise MeasureError(f"{kept.size} oscillator edges from {start * 1e9:.3f} to {end * 1e9:.3f} ns,"
                           f" at least {periods + 1} needed")
    return kept[:periods + 1] if first else kept[-periods - 1:]


def oscillator_fit(time, vd, vctrl, current, level_a_end, level_b_start, periods=4):
    """Frequency at two vctrl levels, its slope and the capacitance that vctrl drives.

    Level a is the last `periods` whole periods of the differential output vd before level_a_end,
    level b the first ones after level_b_start. The capacitance is the charge that the vctrl
    source delivers (current is the ngspice branch current of that source, so its negative)
    between the two windows, less the DC current of window a, over the vctrl step.
    Returns {freq_a, freq_b, vctrl_a, vctrl_b, kvco, cvctrl} in Hz, V, Hz/V and F.
    """
    time = np.asarray(time, dtype=float)
    edges = rising_edges(time, vd, threshold=0.0, settle=0.25)
    a = _whole_periods(edges, time[0], level_a_end, periods, first=False)
    b = _whole_periods(edges, level_b_start, time[-1], periods, first=True)
    freq_a = periods / (a[-1] - a[0])
    freq_b = periods / (b[-1] - b[0])
    vctrl_a = average(time, vctrl, a[0], a[-1])
    vctrl_b = average(time, vctrl, b[0], b[-1])
    if abs(vctrl_b - vctrl_a) < 1e-3:
        raise MeasureError(f"vctrl moved {abs(vctrl_b - vctrl_a) * 1e3:.2f} mV between the levels")

    delivered = -np.asarray(current, dtype=float)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(time))))
    leak = average(time, delivered, a[0], a[-1])
    step_charge = (average(time, charge, b[0], b[-1]) - average(time, charge, a[0], a[-1])
                   - leak * 0.5 * (b[0] + b[-1] - a[0] - a[-1]))
    cvctrl = step_charge / (vctrl_b - vctrl_a)
    if cvctrl <= 0:
        raise MeasureError(f"vctrl load of {cvctrl * 1e15:.1f} fF, not a capacitance")
    return {"freq_a": freq_a, "freq_b": freq_b, "vctrl_a": vctrl_a, "vctrl_b": vctrl_b,
            "kvco": (freq_b - freq_a) / (vctrl_b - vctrl_a), "cvctrl": cvctrl}


def join_continuations(text):
    """The cards of a SPICE text, each '+' line joined to the card before it; comment lines are left out."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif not raw.startswith("*"):
            lines.append(raw)
    return lines


def print_figures(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    for name, value in figures:
        print(f"{name} = {value:.8g}")


def signoff_run():
    """The run folder and the supply of a bench that signoff started; either missing fails."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return Path(folder), float(supply)


def command_line(program, main, errors=(MeasureError,)):
    """Run main(arguments) as a script. A measurement error is printed and exits 1, never a figure."""
    try:
        main(sys.argv[1:])
    except errors as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
