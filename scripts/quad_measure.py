#!/usr/bin/env python3
"""Quadrature figures from $SIGNOFF_DIR/quad.dat, which holds only the settled periods of the run."""


import numpy as np

import measure

PHASES = ("ph0", "ph90", "ph180", "ph270")
RING_NODES = ("s1p", "s1n", "s3p", "s3n")
LEAST_CYCLES = 4
PERIODIC_TOLERANCE = 0.02

# phase, reference phase, nominal distance in degrees
PLACES = (("ph90", "ph0", 90.0), ("ph180", "ph0", 180.0), ("ph270", "ph0", 270.0), ("ph270", "ph90", 180.0))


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


def output_edges(time, waves, vdd):
    return {name: measure.rising_edges(time, waves[name], threshold=0.5 * vdd) for name in PHASES}


def ring_edges(time, waves):
    """Differential zero crossings of the ring nodes that feed the phase buffers.

    Stage 1 feeds ph0 (s1p - s1n rising) and ph180 (falling), stage 3 feeds ph90 (s3p - s3n rising)
    and ph270 (falling).
    """
    stage1 = waves["s1p"] - waves["s1n"]
    stage3 = waves["s3p"] - waves["s3n"]
    return {
        "ph0": measure.rising_edges(time, stage1, threshold=0.0),
        "ph90": measure.rising_edges(time, stage3, threshold=0.0),
        "ph180": measure.falling_edges(time, stage1, threshold=0.0),
        "ph270": measure.falling_edges(time, stage3, threshold=0.0),
    }


def reading(edges):
    """Period, the four adjacent pairs (0-90, 90-180, 180-270, 270-0) in degrees, and the signed
    deviation of each place in PLACES from its nominal distance (positive when the phase lags)."""
    period = period_of(edges["ph0"])
    pairs = {}
    for index, name in enumerate(PHASES):
        following = PHASES[(index + 1) % len(PHASES)]
        pairs[f"{name[2:]}_{following[2:]}"] = pair_phase(edges[name], edges[following], period)
    places = {(phase, reference): pair_phase(edges[reference], edges[phase], period) - nominal
              for phase, reference, nominal in PLACES}
    return period, pairs, places


def spacing_error(pairs):
    return max(abs(value - 90.0) for value in pairs.values())


def error_of(pairs, places):
    """The larger of the worst adjacent spacing and the worst place of a phase against ph0."""
    against_ph0 = max(abs(value) for (_, reference), value in places.items() if reference == "ph0")
    return max(spacing_error(pairs), against_ph0)


def quadrature(time, waves, vdd):
    period, pairs, places = reading(output_edges(time, waves, vdd))
    return period, pairs, error_of(pairs, places)


def ring_quadrature(time, waves):
    period, pairs, places = reading(ring_edges(time, waves))
    return period, pairs, error_of(pairs, places)


def ring_swing(waves):
    """Least peak-to-peak swing of the four ring nodes that feed the phase buffers."""
    return min(float(np.ptp(waves[name])) for name in RING_NODES)


def figures(time, waves, vdd):
    lines = []
    readings = {"": reading(output_edges(time, waves, vdd)), "ring_": reading(ring_edges(time, waves))}
    for prefix, (_, pairs, places) in readings.items():
        lines += [(f"{prefix}error_deg", error_of(pairs, places)), (f"{prefix}spacing_deg", spacing_error(pairs))]
    lines += [("freq_mhz", 1e-6 / readings[""][0]), ("ring_swing_v", ring_swing(waves))]
    for prefix, (_, pairs, places) in readings.items():
        lines += [(f"{prefix}pair_{name}_deg", value) for name, value in pairs.items()]
        lines += [(f"{prefix}{phase}_from_{reference}_deg", value) for (phase, reference), value in places.items()]
    return lines


def main(arguments):
    folder, vdd = measure.signoff_run()
    time, waves = measure.read_wrdata(folder / "quad.dat", PHASES + RING_NODES)
    measure.print_figures(figures(time, waves, vdd))


if __name__ == "__main__":
    measure.command_line("quad_measure", main, (measure.MeasureError, ValueError))
