#!/usr/bin/env python3
"""Duty-trim figures from the duty bench's search log and its untrimmed and trimmed runs."""

from pathlib import Path

import numpy as np

import measure

PHASES = ("ph0", "ph90", "ph180", "ph270")
BITS = 6
MIDDLE = 32
TOP = 63
# the bench settles ten of its 15.5 periods before it reads any
SETTLE_SHARE = 0.64
SEARCH_RANGE = (0.44, 0.56)
HALVINGS = 9
LEAST_CYCLES = 3
# ngspice prints six digits, so a mean this close to the threshold may have gone either way
DECISION_TOLERANCE = 1e-5


# Search of ambraq_duty_trim, one decision at a time

def next_value(value, bit, duty_hi):
    """Value after the decision on bit: clear it if the duty reads high, then set the next one."""
    trial = value
    if duty_hi:
        trial &= ~(1 << bit)
    if bit:
        trial |= 1 << (bit - 1)
    return trial


def final_value(trial):
    """The search never leaves 0, and an end at 0, 1 or 63 is at the range limit."""
    return (trial if trial else 1), (trial <= 1 or trial == TOP)


def trim_code(value):
    """Sign and magnitude driven into cml2cmos (bit 5 sign, 0 raises the duty)."""
    if value >= MIDDLE:
        return value - MIDDLE
    return (1 << 5) | (MIDDLE - value)


def replay(steps, thresholds):
    """Check every logged decision and value against the logic's rule; return values and limit flags."""
    if [step["index"] for step in steps] != list(range(BITS + 1)):
        raise measure.MeasureError(f"expected steps 0..{BITS}, found {[step['index'] for step in steps]}")
    values = []
    limits = []
    for phase in range(len(PHASES)):
        value = MIDDLE
        at_limit = False
        for step in steps:
            if step["value"][phase] != value:
                raise measure.MeasureError(
                    f"{PHASES[phase]} step {step['index']}: value {step['value'][phase]}, the search gives {value}")
            if step["index"] == BITS:
                break
            mean = step["mean"][phase]
            level = thresholds[phase] * step["supply"]
            duty_hi = step["hi"][phase]
            if mean < 0:
                raise measure.MeasureError(f"{PHASES[phase]} step {step['index']}: no mean voltage")
            if abs(mean - level) > DECISION_TOLERANCE and duty_hi != (mean > level):
                raise measure.MeasureError(
                    f"{PHASES[phase]} step {step['index']}: duty_hi {duty_hi} with mean {mean} against {level}")
            bit = BITS - 1 - step["index"]
            value = next_value(value, bit, duty_hi)
            if bit == 0:
                value, at_limit = final_value(value)
        values.append(value)
        limits.append(at_limit)
    return values, limits


def read_search(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: file not found")
    thresholds = None
    steps = []
    count = len(PHASES)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "threshold" and len(fields) == 1 + count and thresholds is None:
                thresholds = [float(field) for field in fields[1:]]
                continue
            layout = ["step", None, "value"] + [None] * count + ["mean"] + [None] * count
            layout += ["supply", None, "hi"] + [None] * count
            if fields[0] == "step" and len(fields) == len(layout) and all(
                    want is None or want == got for want, got in zip(layout, fields)):
                values = [float(field) for field in fields[3:3 + count]]
                hi = [float(field) for field in fields[-count:]]
                if any(value != int(value) for value in values) or any(flag not in (0, 1) for flag in hi):
                    raise ValueError("a value or decision is not whole")
                steps.append({
                    "index": int(fields[1]),
                    "value": [int(value) for value in values],
                    "mean": [float(field) for field in fields[4 + count:4 + 2 * count]],
                    "supply": float(fields[5 + 2 * count]),
                    "hi": [bool(flag) for flag in hi],
                })
                continue
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: {error}: {line.strip()}")
        raise measure.MeasureError(f"{path}:{number}: not a search line: {line.strip()}")
    if thresholds is None:
        raise measure.MeasureError(f"{path}: no threshold line")
    # a search that never turned ends half a step from an end of its range
    step = (SEARCH_RANGE[1] - SEARCH_RANGE[0]) / 2 ** HALVINGS
    if not all(SEARCH_RANGE[0] + step < share < SEARCH_RANGE[1] - step for share in thresholds):
        raise measure.MeasureError(f"{path}: a detector threshold at or outside the searched range: {thresholds}")
    return thresholds, steps


# Duty from vdd/2 crossings

def duty_pct(time, value, vdd):
    start = time[0] + SETTLE_SHARE * (time[-1] - time[0])
    rising = measure.rising_edges(time, value, threshold=0.5 * vdd)
    falling = measure.falling_edges(time, value, threshold=0.5 * vdd)
    rising = rising[rising >= start]
    shares = []
    for first, second in zip(rising[:-1], rising[1:]):
        between = falling[(falling > first) & (falling < second)]
        if between.size != 1:
            raise measure.MeasureError("a period without exactly one falling edge")
        shares.append((between[0] - first) / (second - first))
    if len(shares) < LEAST_CYCLES:
        raise measure.MeasureError(f"{len(shares)} whole periods, at least {LEAST_CYCLES} needed")
    return 100.0 * float(np.mean(shares))


def duties(path, vdd):
    time, waves = measure.read_wrdata(path, PHASES)
    return [duty_pct(time, waves[name], vdd) for name in PHASES]


def main(arguments):
    folder, vdd = measure.signoff_run()

    thresholds, steps = read_search(folder / "duty_search.txt")
    values, limits = replay(steps, thresholds)
    before = duties(folder / "duty_code0.dat", vdd)
    after = duties(folder / "duty_final.dat", vdd)

    lines = [("error_pct", max(abs(duty - 50.0) for duty in after)),
             ("error_untrimmed_pct", max(abs(duty - 50.0) for duty in before)),
             ("at_limit", float(sum(limits)))]
    for index, name in enumerate(PHASES):
        lines += [(f"{name}_untrimmed_pct", before[index]), (f"{name}_trimmed_pct", after[index]),
                  (f"{name}_value", float(values[index])), (f"{name}_code", float(trim_code(values[index]))),
                  (f"{name}_threshold_pct", 100.0 * thresholds[index])]
    measure.print_figures(lines)


if __name__ == "__main__":
    measure.command_line("duty_measure", main, (measure.MeasureError, ValueError))
