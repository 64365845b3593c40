#!/usr/bin/env python3
"""Quadrature figures from $SIGNOFF_DIR/quad.dat."""


import numpy as np

import measure

PHASES = ("ph0", "ph90", "ph180", "ph270")
SETTLE_SHARE = 0.6
LEAST_CYCLES = 4
PERIODIC_TOLERANCE = 0.02


def period_of(edges):
    if edges.size < LEAST_CYCLES + 1:
        raise measure.MeasureError(f"{edges.size} rising edges, at least {LEAST_CYCLES + 1} needed")
    intervals = np.diff(edges)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if np.any(np.abs(intervals - period) > PERIODIC_TOLERANCE * period):
        raise measure.MeasureError("ph0 is not periodic within 2%")
    return period


def pair_phase(leading, lagging, period):
    """Mean delay from each leading edge to the next lagging edge, in degrees of period."""
    delays = []
    for edge in leading:
        later = lagging[lagging > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < LEAST_CYCLES:
        raise measure.MeasureError(f"{len(delays)} edge pairs, at least {LEAST_CYCLES} needed")
    delays = np.array(delays)
    if np.any(delays > 1.02 * period):
        raise measure.MeasureError("a phase has no edge within one period of the one before")
    return 360.0 * float(delays.mean()) / period


def quadrature(time, waves, vdd):
    """Phase of each pair (0-90, 90-180, 180-270, 270-0) from rising vdd/2 crossings after settling."""
    start = time[0] + SETTLE_SHARE * (time[-1] - time[0])
    edges = {}
    for name in PHASES:
        found = measure.rising_edges(time, waves[name], threshold=0.5 * vdd)
        edges[name] = found[found >= start]
    period = period_of(edges["ph0"])

    pairs = {}
    for index, name in enumerate(PHASES):
        following = PHASES[(index + 1) % len(PHASES)]
        pairs[f"{name[2:]}_{following[2:]}"] = pair_phase(edges[name], edges[following], period)
    error = max(abs(value - 90.0) for value in pairs.values())
    return period, pairs, error


def main(arguments):
    folder, vdd = measure.signoff_run()
    time, waves = measure.read_wrdata(folder / "quad.dat", PHASES)
    period, pairs, error = quadrature(time, waves, vdd)
    lines = [("error_deg", error), ("freq_mhz", 1e-6 / period)]
    lines += [(f"pair_{name}_deg", value) for name, value in pairs.items()]
    measure.print_figures(lines)


if __name__ == "__main__":
    measure.command_line("quad_measure", main, (measure.MeasureError, ValueError))
