"""Linearised charge-pump loop: crossover, phase margin and closed-loop -3 dB bandwidth."""

import cmath
import math

REFERENCE_HZ = 50e6
DESIGN_BANDWIDTH_HZ = 1.8e6

# filter of the design point (C2 total is C1/50, drawn plus the vctrl load)
DESIGN_R = 20e3
DESIGN_C1 = 32e-12
DESIGN_C2 = DESIGN_C1 / 50


class LoopError(Exception):
    pass


def open_loop(frequency, gain, r, c1, c2, delay):
    """G(j 2 pi f) for gain = Icp Kvco / N (A Hz/V), with the PFD's sampling delay in seconds."""
    s = 2j * math.pi * frequency
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    return gain * impedance / s * cmath.exp(-s * delay)


def crossover(gain, r, c1, c2, delay=0.0):
    """Frequency where |G| = 1. |G| falls monotonically, so bisection on a log scale."""
    low, high = 1e2, 1e11
    if abs(open_loop(low, gain, r, c1, c2, delay)) < 1 or abs(open_loop(high, gain, r, c1, c2, delay)) > 1:
        raise LoopError(f"no crossover between {low:g} and {high:g} Hz for gain {gain:g}")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, gain, r, c1, c2, delay)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(gain, r, c1, c2, delay=0.0):
    """Degrees. The phase is summed term by term so that it does not wrap."""
    fc = crossover(gain, r, c1, c2, delay)
    w = 2 * math.pi * fc
    series = c1 * c2 / (c1 + c2)
    phase = -math.pi + math.atan(w * r * c1) - math.atan(w * r * series) - w * delay
    return math.degrees(math.pi + phase)


def bandwidth(gain, r, c1, c2, delay=0.0):
    """Closed-loop -3 dB frequency of the phase transfer G/(1+G): the first frequency above any
    peaking where |H| falls to 1/sqrt(2)."""
    def magnitude(f):
        g = open_loop(f, gain, r, c1, c2, delay)
        return abs(g / (1 + g))

    target = 1 / math.sqrt(2)
    steps = 2000
    low = 1e2
    previous = low
    for k in range(1, steps + 1):
        f = low * (1e9 / low) ** (k / steps)
        if magnitude(f) < target:
            break
        previous = f
    else:
        raise LoopError(f"closed loop does not fall to -3 dB below 1 GHz for gain {gain:g}")
    a, b = previous, f
    for _ in range(200):
        middle = math.sqrt(a * b)
        if magnitude(middle) >= target:
            a = middle
        else:
            b = middle
    return math.sqrt(a * b)


def design_gain(r=DESIGN_R, c1=DESIGN_C1, c2=DESIGN_C2, delay=0.5 / REFERENCE_HZ, target=DESIGN_BANDWIDTH_HZ):
    """Icp Kvco / N that gives the design bandwidth."""
    low, high = 1.0, 1e5
    if not bandwidth(low, r, c1, c2, delay) < target < bandwidth(high, r, c1, c2, delay):
        raise LoopError(f"design bandwidth {target:g} Hz out of the searched gain range")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if bandwidth(middle, r, c1, c2, delay) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def analyse(icp, kvco, ratio, r, c1, c2, reference=REFERENCE_HZ):
    """Figures of one case. kvco in Hz/V (its magnitude is used), icp in A."""
    if icp <= 0 or ratio <= 0 or r <= 0 or c1 <= 0 or c2 <= 0:
        raise LoopError("icp, ratio, r, c1 and c2 must be positive")
    if kvco == 0 or not math.isfinite(kvco):
        raise LoopError(f"Kvco of {kvco} Hz/V")
    gain = icp * abs(kvco) / ratio
    delay = 0.5 / reference
    return {"gain": gain,
            "crossover_hz": crossover(gain, r, c1, c2, delay),
            "bandwidth_hz": bandwidth(gain, r, c1, c2, delay),
            "margin_deg": phase_margin(gain, r, c1, c2, delay)}


def worst(cases):
    """Least bandwidth, greatest bandwidth and least margin over a list of analyse() results,
    each with the case that gave it."""
    if not cases:
        raise LoopError("no loop cases")
    low = min(cases, key=lambda case: case["bandwidth_hz"])
    high = max(cases, key=lambda case: case["bandwidth_hz"])
    margin = min(cases, key=lambda case: case["margin_deg"])
    return low, high, margin
