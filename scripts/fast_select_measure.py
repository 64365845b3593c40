#!/usr/bin/env python3
"""Ring across one band step with the tracking unit switched back, kept on or off."""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VECTORS = ("s1p", "s1n", "band0", "band1", "band2", "band3", "track", "fast", "vbn")
PRESET = ("loop", "tt-10")

READ_PERIODS = 6
PHASE_WINDOW = 1e-6
SETTLED_TAUS = 5
SETTLED_DRIFT = 0.01
EDGE_GROUP = 1e-9
FIT_SKIP = 10e-9
TAU_GRID = np.geomspace(0.2e-9, 1e-6, 600)


# Control states

def control_events(time, waves, vdd):
    """Changes of (band, track, fast), each as (time, state before, state after). Changes within
    EDGE_GROUP of the first are one event, so bits that cross a little apart make one step."""
    time = np.asarray(time, dtype=float)
    high = {name: np.asarray(waves[name], dtype=float) > 0.5 * vdd for name in VECTORS[2:8]}
    band = sum(high[f"band{bit}"].astype(int) << bit for bit in range(4))
    states = np.stack([band, high["track"].astype(int), high["fast"].astype(int)], axis=1)
    changes = np.nonzero(np.any(states[1:] != states[:-1], axis=1))[0] + 1

    events = []
    k = 0
    while k < changes.size:
        first = changes[k]
        while k + 1 < changes.size and time[changes[k + 1]] - time[first] <= EDGE_GROUP:
            k += 1
        last = changes[k]
        before, after = tuple(states[first - 1]), tuple(states[last])
        if before != after:
            events.append((float(time[first]), before, after))
        k += 1
    return events


def step_kind(before, after):
    band, track, fast = before
    new_band, new_track, new_fast = after
    if new_band != band + 1:
        return None
    if (track, new_track, fast, new_fast) == (1, 0, 0, 1):
        return "switched"
    if (track, new_track, fast, new_fast) == (1, 1, 0, 0):
        return "kept"
    if (track, new_track, fast, new_fast) == (0, 0, 0, 0):
        return "plain"
    raise MeasureError(f"band step {band} to {new_band} with track {track} to {new_track} and fast {fast} "
                       f"to {new_fast} is none of the three cases")


def steps(time, events):
    """The three band steps, each with its step time, the span of the state before it and after it
    (bounded by the neighbouring band or track changes) and the fast fall inside the span after."""
    bounds = [(t, before, after) for t, before, after in events if before[:2] != after[:2]]
    found = {}
    for index, (t, before, after) in enumerate(bounds):
        kind = step_kind(before, after)
        if kind is None:
            continue
        if kind in found:
            raise MeasureError(f"two {kind} band steps")
        start = bounds[index - 1][0] if index else float(time[0])
        end = bounds[index + 1][0] if index + 1 < len(bounds) else float(time[-1])
        falls = [e for e, b, a in events if t < e < end and b[2] == 1 and a[2] == 0]
        found[kind] = {"time": t, "band": int(before[0]), "before": (start, t), "after": (t, end),
                       "fast_fall": falls[0] if falls else None}
    missing = [kind for kind in ("switched", "kept", "plain") if kind not in found]
    if missing:
        raise MeasureError(f"no {' or '.join(missing)} band step in the run")
    if len({step["band"] for step in found.values()}) != 1:
        raise MeasureError("the three band steps start from different bands")
    if found["switched"]["fast_fall"] is None:
        raise MeasureError("fast does not fall after the switch-back")
    return found


# Periods

def periods_within(edges, span):
    inside = edges[(edges >= span[0]) & (edges <= span[1])]
    return inside, np.diff(inside)


def last_periods(edges, span, count=READ_PERIODS):
    """First edge, mean and drift (second half less first half) of the last `count` periods."""
    inside, periods = periods_within(edges, span)
    if periods.size < count:
        raise MeasureError(f"{periods.size} whole periods from {span[0] * 1e9:.2f} to {span[1] * 1e9:.2f} ns, "
                           f"{count} needed")
    read = periods[-count:]
    half = count // 2
    return inside[-count - 1], float(read.mean()), float(read[half:].mean() - read[:half].mean())


def settle_tau(ends, periods, start):
    """Time constant of T(t) = T_end + a exp(-(t - start) / tau), least squares over TAU_GRID."""
    ends = np.asarray(ends, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if periods.size < 6:
        raise MeasureError(f"{periods.size} periods after fast falls, too few for a time constant")
    best = None
    for tau in TAU_GRID:
        basis = np.stack([np.ones_like(ends), np.exp(-(ends - start) / tau)], axis=1)
        coeffs, *_ = np.linalg.lstsq(basis, periods, rcond=None)
        residual = float(np.sum((basis @ coeffs - periods) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau)
    if best[1] >= TAU_GRID[-2]:
        raise MeasureError("the periods after fast falls do not settle within the run")
    return best[1]


def accumulated_phase(edges, step_time, span_end, before, after, window=PHASE_WINDOW):
    """Lag of the ring's edges behind a clock that goes on at the period before the step, `window`
    after the step. Past the last edge of the span, the ring runs at the period after."""
    reference = edges[edges <= step_time]
    if reference.size == 0:
        raise MeasureError("no ring edge before the step")
    later = edges[(edges > step_time) & (edges <= span_end)]
    if later.size == 0:
        raise MeasureError("no ring edge after the step")
    count = np.arange(1, later.size + 1)
    lag = later - reference[-1] - count * before
    stop = step_time + window
    if later[-1] >= stop:
        return float(np.interp(stop, later, lag))
    return float(lag[-1] + (stop - later[-1]) * (after - before) / after)


def largest_excursion(time, value, reference_span, span):
    """Largest departure of value within span from its average over reference_span, signed."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    reference = measure.average(time, value, *reference_span)
    inside = (time >= span[0]) & (time <= span[1])
    if not np.any(inside):
        raise MeasureError("no sample inside the span")
    departure = value[inside] - reference
    return float(departure[np.argmax(np.abs(departure))])


def step_figures(edges, step):
    read_before, before, drift_before = last_periods(edges, step["before"])
    end_read, after, drift_after = last_periods(edges, step["after"])
    spanning = edges[(edges > step["time"]) & (edges <= step["after"][1])]
    previous = edges[edges <= step["time"]]
    around = np.diff(np.concatenate((previous[-1:], spanning)))
    if around.size == 0:
        raise MeasureError("no period after the step")
    change = around - before
    largest = float(change[np.argmax(np.abs(change))])
    return {
        "freq_before_mhz": 1e-6 / before,
        "freq_after_mhz": 1e-6 / after,
        "step_pct": 100.0 * (before / after - 1.0),
        "period_change_ps": largest * 1e12,
        "phase_ps": accumulated_phase(edges, step["time"], step["after"][1], before, after) * 1e12,
        "period_before": before,
        "period_after": after,
        "read_start": end_read,
        "read_before": (read_before, step["time"]),
        "drift": max(abs(drift_before), abs(drift_after)),
    }


# Figures

def figures(time, waves, vdd):
    time = np.asarray(time, dtype=float)
    vd = np.asarray(waves["s1p"], dtype=float) - np.asarray(waves["s1n"], dtype=float)
    edges = measure.rising_edges(time, vd, threshold=0.0, settle=0.0)
    found = steps(time, control_events(time, waves, vdd))
    result = {kind: step_figures(edges, step) for kind, step in found.items()}

    # switch-back settling after fast falls; the first periods also hold a fast part of the kick
    switched = found["switched"]
    fall = switched["fast_fall"]
    inside, periods = periods_within(edges, (fall + FIT_SKIP, switched["after"][1]))
    tau = settle_tau(inside[1:], periods, fall)
    waited = result["switched"]["read_start"] - fall
    if waited < SETTLED_TAUS * tau:
        raise MeasureError(f"the switch-back is read {waited * 1e9:.1f} ns after fast falls, under "
                           f"{SETTLED_TAUS} time constants of {tau * 1e9:.1f} ns")

    # the unit in band b against the plain step from b to b+1, as periods (node capacitance)
    unit_on = result["switched"]["period_before"]
    plain = result["plain"]
    lsb = plain["period_after"] - plain["period_before"]
    if lsb <= 0:
        raise MeasureError(f"band {switched['band'] + 1} runs faster than band {switched['band']}")
    share = (unit_on - plain["period_before"]) / lsb
    for kind, values in result.items():
        if values["drift"] > SETTLED_DRIFT * lsb:
            raise MeasureError(f"the {kind} step is read while the period still moves "
                               f"{values['drift'] * 1e12:.2f} ps, over {SETTLED_DRIFT:.0%} of a band step")

    lines = []
    for kind, suffix in (("switched", ""), ("kept", "_kept"), ("plain", "_plain")):
        values = result[kind]
        for name in ("freq_before_mhz", "freq_after_mhz", "step_pct", "period_change_ps", "phase_ps"):
            stem, unit = name.rsplit("_", 1)
            lines.append((f"{stem}{suffix}_{unit}", values[name]))
    kick = largest_excursion(time, waves["vbn"], result["switched"]["read_before"], switched["after"])
    lines += [("settle_tau_ns", tau * 1e9), ("vbn_kick_mv", kick * 1e3), ("unit_share", share),
              ("band", float(switched["band"]))]
    return lines


# Run

def preset():
    table = tomllib.loads((ROOT / "benches" / "loop_presets.toml").read_text())
    try:
        values = table[PRESET[0]][PRESET[1]]
        return int(values["band"]), float(values["vc0"])
    except KeyError:
        raise MeasureError(f"no [{PRESET[0]}.{PRESET[1]}] band and vc0 in benches/loop_presets.toml")


def run(folder):
    """benches/fast_select.sp after the model bench's ring fixture, at the tt loop preset."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set; run the bench through signoff")
    band, vc0 = preset()
    if not 0 <= band < 15:
        raise MeasureError(f"band {band} has no band above it")
    body = f".param band={band} vc0={vc0}\n" + (ROOT / "benches" / "fast_select.sp").read_text()
    text = model_blocks.deck("Ambraq ring across one band step with the tracking unit", "model_ring.sp",
                             body, model_blocks.header(folder))
    return model_blocks.simulate(folder, "fast_select", text)[1]


def main(arguments):
    if arguments not in ([], ["--measure"]):
        raise MeasureError("usage: fast_select_measure.py [--measure], where --measure rereads fast_select.dat")
    folder, vdd = measure.signoff_run()
    cpu = None if arguments else run(folder)
    time, waves = measure.read_wrdata(folder / "fast_select.dat", VECTORS)
    lines = figures(time, waves, vdd)
    if cpu is not None:
        lines.append(("cpu_s", cpu))
    measure.print_figures(lines)


if __name__ == "__main__":
    measure.command_line("fast_select_measure", main, (MeasureError, ValueError, OSError))
