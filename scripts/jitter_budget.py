"""Random jitter estimate: impulse sensitivity from charge kicks, phase noise from noise densities
(Hajimiri and Lee), shaping by the linearised loop, integration over the offset band."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_loop  # noqa: E402


class BudgetError(Exception):
    pass


def _array(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise BudgetError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise BudgetError(f"{name} holds a value that is not a finite number")
    return values


# Impulse sensitivity

def kick_shifts(crossings, rising, kicks, settle, guard, start, stop, drift=2):
    """Time shift of the zero crossings at each kick, and the half period.

    crossings are the zero crossings of the differential node in time order and rising tells
    which of them rise. Between kicks the crossings lie on a + h j + g2 j^2 + ... + d (falling),
    j counting crossings from `start`, with one half period h, a slow drift of the given order
    and a rising-to-falling offset d for the whole record, and one offset a for each stretch. A
    stretch runs from `settle` after a kick to `guard` before the next; the first from `start`,
    the last up to `stop`. Returns (shifts, h, residual rms): shift k is the step in a at kick k
    (positive: later crossings), h the half period at `start`.
    """
    crossings = _array("crossings", crossings)
    rising = np.asarray(rising, dtype=bool)
    kicks = _array("kick times", kicks)
    if rising.shape != crossings.shape:
        raise BudgetError("one rising flag is needed for every crossing")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise BudgetError("crossings and kicks must be in time order")
    if np.any(rising[1:] == rising[:-1]):
        raise BudgetError("rising and falling crossings do not alternate: a crossing is missing")
    if not start < kicks[0] or not kicks[-1] < stop:
        raise BudgetError("the kicks must lie between start and stop")
    bounds = [start] + list(kicks) + [stop]
    count = len(bounds) - 1
    first = int(np.searchsorted(crossings, start))
    index = np.arange(crossings.size) - first
    # drift terms in j scaled to the record, so that the columns stay well conditioned
    span = max(crossings.size - first, 1)
    rows, values = [], []
    for segment in range(count):
        low = bounds[segment] + (settle if segment else 0.0)
        high = bounds[segment + 1] - (guard if segment < count - 1 else 0.0)
        inside = np.nonzero((crossings >= low) & (crossings <= high))[0]
        if inside.size < 2:
            raise BudgetError(f"{inside.size} crossings between {low * 1e9:.3f} and {high * 1e9:.3f} ns, "
                              "two or more needed in every stretch between kicks")
        for j in inside:
            row = np.zeros(count + 1 + drift)
            row[segment] = 1.0
            row[count] = index[j]
            row[count + 1] = 0.0 if rising[j] else 1.0
            for power in range(2, drift + 1):
                row[count + power] = (index[j] / span) ** power
            rows.append(row)
            values.append(crossings[j])
    matrix, values = np.array(rows), np.array(values)
    if len(values) <= matrix.shape[1]:
        raise BudgetError(f"{len(values)} crossings for {matrix.shape[1]} unknowns")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    half = float(solution[count])
    if not half > 0:
        raise BudgetError(f"half period of {half * 1e12:.3f} ps from the crossings")
    return np.diff(solution[:count]), half, float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, rising_crossings, period):
    """Phase in radians of each kick after the last rising zero crossing before it."""
    kicks = _array("kick times", kicks)
    rising_crossings = _array("rising crossings", rising_crossings)
    before = np.searchsorted(rising_crossings, kicks) - 1
    if np.any(before < 0):
        raise BudgetError("a kick with no rising crossing before it")
    phases = 2 * math.pi * (kicks - rising_crossings[before]) / period
    if np.any(phases >= 2 * math.pi * 1.02):
        raise BudgetError("a kick more than a period after the last rising crossing: a crossing is missing")
    return np.mod(phases, 2 * math.pi)


def isf_samples(shifts, charges, period, q_max):
    """Gamma = -2 pi dt / T q_max / dq: a positive value advances the phase for charge put into
    the positive node."""
    shifts = _array("shifts", shifts)
    charges = _array("charges", charges)
    if shifts.size != charges.size:
        raise BudgetError(f"{shifts.size} shifts for {charges.size} kicks")
    if np.any(charges == 0) or not period > 0 or not q_max > 0:
        raise BudgetError("kick charges, period and q_max must be non-zero and positive")
    return -2 * math.pi * shifts / period * q_max / charges


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series [a0, a1, b1, a2, b2, ...] through samples of one cycle."""
    phases = _array("phases", phases)
    values = _array("values", values)
    if phases.size != values.size:
        raise BudgetError(f"{phases.size} phases for {values.size} values")
    if phases.size < 2 * harmonics + 1:
        raise BudgetError(f"{phases.size} samples for {harmonics} harmonics")
    matrix = _fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def _fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return _fourier_matrix(np.asarray(phases, dtype=float), harmonics) @ np.asarray(coefficients)


def fourier_rms(coefficients):
    coefficients = np.asarray(coefficients, dtype=float)
    return float(math.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(coefficients[1:] ** 2)))


def sign_difference(phases, values, positive, harmonics, difference_harmonics=1):
    """rms of the difference between the ISF that the positive and the negative kicks give, over
    the rms of their mean: the samples are fitted as Gamma(x) + D(x) / 2 for positive kicks and
    Gamma(x) - D(x) / 2 for negative ones. A response that is not linear in the charge shows as D."""
    phases = _array("phases", phases)
    values = _array("values", values)
    positive = np.asarray(positive, dtype=bool)
    if not phases.size == values.size == positive.size:
        raise BudgetError("phases, values and signs differ in length")
    sign = np.where(positive, 0.5, -0.5)
    matrix = np.column_stack((_fourier_matrix(phases, harmonics),
                              _fourier_matrix(phases, difference_harmonics) * sign[:, None]))
    if phases.size <= matrix.shape[1] or np.all(positive) or not np.any(positive):
        raise BudgetError("too few kicks of each sign to tell the signs apart")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    mean = solution[:2 * harmonics + 1]
    return fourier_rms(solution[2 * harmonics + 1:]) / fourier_rms(mean)


# Device noise

def noise_parts(frequency, density, f_white):
    """White level and flicker coefficient of a current or voltage PSD, S = W + A / f, by least
    squares on the relative error over the sweep up to f_white. The white level is then read at
    f_white, S(f_white) - A / f_white. Returns (W, A)."""
    frequency = _array("frequency", frequency)
    density = _array("density", density)
    if frequency.size != density.size or frequency.size < 3:
        raise BudgetError("noise sweep of fewer than three points or unequal lengths")
    if np.any(frequency <= 0) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError("noise sweep with a frequency or density that is not positive, or out of order")
    if not frequency[0] < f_white <= frequency[-1]:
        raise BudgetError(f"white level asked at {f_white:g} Hz, outside the sweep")
    kept = frequency <= f_white * (1 + 1e-9)
    if np.count_nonzero(kept) < 3:
        raise BudgetError(f"fewer than three sweep points up to {f_white:g} Hz")
    f, s = frequency[kept], density[kept]
    matrix = np.column_stack((1.0 / s, 1.0 / (f * s)))
    (_, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)
    flicker = max(float(flicker), 0.0)
    white = float(np.exp(np.interp(math.log(f_white), np.log(frequency), np.log(density)))) - flicker / f_white
    if white <= 0:
        raise BudgetError(f"white level of {white:g} at {f_white:g} Hz after the flicker part")
    return white, flicker


# Free-running ring

def ring_phase_noise(offsets, gamma, white, flicker, q_max, stages):
    """L(f) of a ring of `stages` equal, independent stages. gamma, white and flicker are sampled at
    the same equally spaced phases of one cycle: the ISF, and the white level (A^2/Hz) and flicker
    coefficient (A^2) of the noise current into the node there. The white part takes the mean of
    Gamma^2 S_w, the flicker part the square of the mean of Gamma sqrt(A) (the effective ISF's
    mean); each as Hajimiri's L = Gamma^2 i^2 / (2 q_max^2 (2 pi f)^2)."""
    offsets = _array("offsets", offsets)
    gamma = _array("gamma", gamma)
    white = _array("white", white)
    flicker = _array("flicker", flicker)
    if not gamma.size == white.size == flicker.size:
        raise BudgetError("gamma, white and flicker must be sampled at the same phases")
    if np.any(white < 0) or np.any(flicker < 0) or not q_max > 0 or stages < 1:
        raise BudgetError("noise levels must not be negative, q_max and stages positive")
    white_term = float(np.mean(gamma ** 2 * white))
    flicker_term = float(np.mean(gamma * np.sqrt(flicker))) ** 2
    return stages * (white_term + flicker_term / offsets) / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2)


def hajimiri_white(offsets, gamma_rms, density, q_max):
    """L(f) of one white current source into a node of ISF rms gamma_rms."""
    offsets = _array("offsets", offsets)
    return gamma_rms ** 2 * density / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2)


# Loop

def open_loop(offsets, icp, kvco, ratio, r, c1, c2, reference):
    """G(j 2 pi f) of the charge-pump loop, with the PFD's sampling delay of half a reference period."""
    if not (icp > 0 and kvco > 0 and ratio > 0 and r > 0 and c1 > 0 and c2 > 0 and reference > 0):
        raise BudgetError("Icp, Kvco, N, R, C1, C2 and the reference must be positive")
    gain = icp * kvco / ratio
    return np.array([model_loop.open_loop(f, gain, r, c1, c2, 0.5 / reference) for f in _array("offsets", offsets)])


def high_pass(gain):
    """|1 / (1 + G)|^2, the shaping of noise that enters at the oscillator."""
    return np.abs(1.0 / (1.0 + np.asarray(gain))) ** 2


def low_pass(gain, ratio):
    """|N G / (1 + G)|^2, the shaping of noise that enters at the PFD input."""
    gain = np.asarray(gain)
    return np.abs(ratio * gain / (1.0 + gain)) ** 2


# Sources as output phase noise S_phi (rad^2/Hz, single-sided; L = S_phi / 2)

def ring_source(ring_l, gain):
    return 2 * np.asarray(ring_l) * high_pass(gain)


def cp_source(offsets, white, flicker, duty, icp, gain, ratio):
    """The cp's current noise with both switches on, while they are on: a fraction `duty` of each
    reference cycle, which keeps `duty` of the white part and duty^2 of the flicker part at low
    offsets; referred to the PFD input by 2 pi / Icp."""
    if not 0 < duty <= 1 or not icp > 0:
        raise BudgetError(f"cp on-fraction {duty:g} or Icp {icp:g} out of range")
    offsets = _array("offsets", offsets)
    density = duty * white + duty ** 2 * flicker / offsets
    return (2 * math.pi / icp) ** 2 * density * low_pass(gain, ratio)


def vctrl_source(offsets, density, sensitivity, gain):
    """A voltage noise (V^2/Hz) into the oscillator's frequency through `sensitivity` (Hz/V)."""
    offsets = _array("offsets", offsets)
    return sensitivity ** 2 * np.asarray(density) / offsets ** 2 * high_pass(gain)


def reference_source(level_dbc, gain, ratio):
    return 2 * 10 ** (level_dbc / 10) * low_pass(gain, ratio)


# Integration

def rms_jitter(offsets, s_phi, carrier, low, high):
    """rms jitter (s) of S_phi integrated from low to high, over a log-spaced sweep."""
    offsets = _array("offsets", offsets)
    s_phi = _array("S_phi", s_phi)
    if offsets.size != s_phi.size or np.any(np.diff(offsets) <= 0):
        raise BudgetError("offsets must rise and match S_phi")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise BudgetError(f"sweep from {offsets[0]:g} to {offsets[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(s_phi < 0) or not carrier > 0:
        raise BudgetError("S_phi must not be negative and the carrier must be positive")
    # trapezoids in log f: the integrand f S is smooth there
    grid = np.exp(np.linspace(math.log(low), math.log(high), 4001))
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(s_phi, 1e-300))))
    integrand = values * grid
    variance = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(grid))))
    return math.sqrt(variance) / (2 * math.pi * carrier)


def rss(values):
    values = _array("values", values)
    return float(math.sqrt(np.sum(values ** 2)))
