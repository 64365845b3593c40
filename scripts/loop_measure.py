#!/usr/bin/env python3
"""Closed-loop figures from wrdata records in $SIGNOFF_DIR.

loop_measure.py [LOOP [LOCK FIT]]: LOOP (default loop.dat) holds ref, div, ph0 and vctrl of the
settling or whole run. LOCK holds ref, div, ph0 and the filter's C1 node of the ten reference cycles
on transistors, started in lock, and FIT the oscillator fit (kvco = Hz/V) of the same bench."""

import os
from pathlib import Path

import numpy as np

import measure

VECTORS = ("ref", "div", "ph0", "vctrl")
LOCK_VECTORS = ("ref", "div", "ph0", "zero")
SETTLED_CYCLES = 10
SPUR_CYCLES = 20
LOCK_CYCLES = 10
DECIDED_ERROR = 100e-12
PULSE_MARGIN = 0.5e-9


def loop_figures(time, values):
    ref = measure.rising_edges(time, values["ref"])
    div = measure.rising_edges(time, values["div"])
    ph0 = measure.rising_edges(time, values["ph0"])
    period = measure.reference_period(ref)

    matched, errors = measure.phase_errors(ref, div)
    if matched.size == 0:
        raise measure.MeasureError("no ref edge has a div edge within half a reference period")

    # Edges closer than half a period to either end of the record can have
    # their div edge outside it, so only whole cycles are counted.
    whole = ref[(ref - 0.5 * period >= time[0]) & (ref + 0.5 * period <= time[-1])]
    if whole.size < SPUR_CYCLES + 1:
        raise measure.MeasureError(
            f"{whole.size} whole reference cycles, at least {SPUR_CYCLES + 1} needed")

    # settled phase error
    last = whole[-SETTLED_CYCLES:]
    found = np.isin(last, matched)
    if not np.all(found):
        missing = last[~found][0]
        raise measure.MeasureError(
            f"ref edge at {missing * 1e9:.3f} ns has no div edge within half a period")
    settled = errors[np.isin(matched, last)]

    # output frequency and spur
    start, end = whole[-SETTLED_CYCLES - 1], whole[-1]
    window = ph0[(ph0 >= start) & (ph0 <= end)]
    if window.size < 2:
        raise measure.MeasureError("fewer than two ph0 edges over the last reference cycles")
    freq = (window.size - 1) / (window[-1] - window[0])
    spur_edges = ph0[(ph0 >= whole[-SPUR_CYCLES - 1]) & (ph0 <= end)]
    spur = measure.spur_dbc(spur_edges, 1 / period)

    return [
        ("start_error_ps", abs(errors[0]) * 1e12),
        ("phase_error_ps", np.max(np.abs(settled)) * 1e12),
        ("phase_offset_ps", np.mean(settled) * 1e12),
        ("spur_dbc", spur),
        ("freq_mhz", freq * 1e-6),
        ("cycles", float(ref.size)),
    ]


def lock_figures(time, values, ratio, kvco):
    """Count and correction over the first LOCK_CYCLES reference cycles of a run started in lock.

    count_errors is the number of divider cycles whose ph0 count differs from the ratio. The charge
    of each PFD event ends on C1, up when div lags (a positive error, so the ring must speed up,
    given Kvco above zero). correction_errors counts the cycles with an error of at least
    DECIDED_ERROR whose C1 step to the next cycle, times the sign of Kvco, has the other sign.
    """
    ref = measure.rising_edges(time, values["ref"])
    div = measure.rising_edges(time, values["div"])
    ph0 = measure.rising_edges(time, values["ph0"])
    period = measure.reference_period(ref)
    matched, errors = measure.phase_errors(ref, div)
    whole = matched[(matched - 0.5 * period >= time[0]) & (matched + 0.5 * period <= time[-1])]
    if whole.size < LOCK_CYCLES + 1:
        raise measure.MeasureError(f"{whole.size} reference edges with a div edge, at least {LOCK_CYCLES + 1} needed")
    cycle = whole[:LOCK_CYCLES + 1]
    if np.any(np.diff(cycle) > 1.5 * period):
        raise measure.MeasureError("a reference edge among the first cycles has no div edge")
    if kvco == 0:
        raise measure.MeasureError("Kvco of zero")
    error = errors[np.isin(matched, cycle)]
    edges = cycle + error
    counts = np.array([np.count_nonzero((ph0 >= a) & (ph0 < b)) for a, b in zip(edges[:-1], edges[1:])])

    # the event of each of the ten cycles, and the step of C1 from just ahead of it to just ahead of the next
    event = error[:-1]
    decided = np.abs(event) >= DECIDED_ERROR
    if np.count_nonzero(decided) < 2:
        raise measure.MeasureError(f"{np.count_nonzero(decided)} cycles with an error of {DECIDED_ERROR * 1e12:.0f} ps"
                                   " or more, at least 2 needed to show a correction")
    ahead = np.interp(np.minimum(cycle, edges) - PULSE_MARGIN, time, values["zero"])
    step = np.diff(ahead)
    wrong = decided & (np.sign(step) * np.sign(kvco) != np.sign(event))
    return [
        ("lock_start_ps", error[0] * 1e12),
        ("count_errors", float(np.count_nonzero(counts != ratio))),
        ("correction_cycles", float(np.count_nonzero(decided))),
        ("correction_errors", float(np.count_nonzero(wrong))),
    ]


def read_fit(path):
    """kvco from a fit file of 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: file not found")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not 'name = number': {line.strip()}")
        if not equals:
            raise measure.MeasureError(f"{path}:{number}: not 'name = number': {line.strip()}")
    if "kvco" not in found:
        raise measure.MeasureError(f"{path}: no kvco")
    return found["kvco"]


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    if len(arguments) not in (0, 1, 3):
        raise measure.MeasureError("usage: loop_measure.py [LOOP [LOCK FIT]]")
    folder = Path(folder)
    time, values = measure.read_wrdata(folder / (arguments[0] if arguments else "loop.dat"), VECTORS)
    figures = loop_figures(time, values)
    if len(arguments) == 3:
        ratio = os.environ.get("SIGNOFF_RATIO")
        if not ratio:
            raise measure.MeasureError("SIGNOFF_RATIO is not set")
        time, values = measure.read_wrdata(folder / arguments[1], LOCK_VECTORS)
        figures += lock_figures(time, values, int(float(ratio)), read_fit(folder / arguments[2]))
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.command_line("loop_measure", main)
