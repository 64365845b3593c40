#!/usr/bin/env python3
"""Closed-loop figures from wrdata records in $SIGNOFF_DIR.

loop_measure.py [LOOP]: LOOP (default loop.dat) holds ref, div, ph0 and vctrl of the settling or
whole run."""

import os
from pathlib import Path

import numpy as np

import measure

VECTORS = ("ref", "div", "ph0", "vctrl")
SETTLED_CYCLES = 10
SPUR_CYCLES = 20
DRIFT_CYCLES = 5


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
        ("settle_drift_ps", abs(np.mean(settled[DRIFT_CYCLES:]) - np.mean(settled[:DRIFT_CYCLES])) * 1e12),
        ("spur_dbc", spur),
        ("freq_mhz", freq * 1e-6),
        ("cycles", float(ref.size)),
    ]


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    if len(arguments) > 1:
        raise measure.MeasureError("usage: loop_measure.py [LOOP]")
    folder = Path(folder)
    time, values = measure.read_wrdata(folder / (arguments[0] if arguments else "loop.dat"), VECTORS)
    figures = loop_figures(time, values)
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.command_line("loop_measure", main)
