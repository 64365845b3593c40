#!/usr/bin/env python3
"""Quadrature figures from $SIGNOFF_DIR/quad.dat."""


import numpy as np

import measure

PHASES = ("ph0", "ph90", "ph180", "ph270")
RING_NODES = ("s1p", "s1n", "s3p", "s3n")
# the record's share left out at its start: 18 of the quad bench's 25 periods
SETTLE_SHARE = 0.72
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
    edges = {}
    for name in PHASES:
        edges[name] = measure.rising_edges(time, waves[name], threshold=0.5 * vdd)
    return pairs_of(time, edges)


def ring_quadrature(time, waves):
    """The same pairs at the differential zero crossings of the ring nodes that feed the phase buffers.

    Stage 1 feeds ph0 (s1p - s1n rising) and ph180 (falling), stage 3 feeds ph90 (s3p - s3n rising)
    and ph270 (falling).
    """
    stage1 = waves["s1p"] - waves["s1n"]
    stage3 = waves["s3p"] - waves["s3n"]
    edges = {
        "ph0": measure.rising_edges(time, stage1, threshold=0.0),
        "ph90": measure.rising_edges(time, stage3, threshold=0.0),
        "ph180": measure.falling_edges(time, stage1, threshold=0.0),
        "ph270": measure.falling_edges(time, stage3, threshold=0.0),
    }
    return pairs_of(time, edges)


def pairs_of(time, edges):
    start = time[0] + SETTLE_SHARE * (time[-1] - time[0])
    edges = {name: found[found >= start] for name, found in edges.items()}
    period = period_of(edges["ph0"])

    pairs = {}
    for index, name in enumerate(PHASES):
        following = PHASES[(index + 1) % len(PHASES)]
        pairs[f"{name[2:]}_{following[2:]}"] = pair_phase(edges[name], edges[following], period)
    error = max(abs(value - 90.0) for value in pairs.values())
    return period, pairs, error


def ring_swing(time, waves):
    """Least peak-to-peak swing of the four ring nodes that feed the phase buffers, over the part
    of the record that the pairs are read from."""
    start = time[0] + SETTLE_SHARE * (time[-1] - time[0])
    inside = time >= start
    return min(float(np.ptp(waves[name][inside])) for name in RING_NODES)


def figures(time, waves, vdd):
    period, pairs, error = quadrature(time, waves, vdd)
    _, ring_pairs, ring_error = ring_quadrature(time, waves)
    lines = [("error_deg", error), ("ring_error_deg", ring_error), ("freq_mhz", 1e-6 / period),
             ("ring_swing_v", ring_swing(time, waves))]
    lines += [(f"pair_{name}_deg", value) for name, value in pairs.items()]
    lines += [(f"ring_pair_{name}_deg", value) for name, value in ring_pairs.items()]
    return lines


def main(arguments):
    folder, vdd = measure.signoff_run()
    time, waves = measure.read_wrdata(folder / "quad.dat", PHASES + RING_NODES)
    measure.print_figures(figures(time, waves, vdd))


if __name__ == "__main__":
    measure.command_line("quad_measure", main, (measure.MeasureError, ValueError))
