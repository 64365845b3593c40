#!/usr/bin/env python3
"""Duty-trim figures from the duty bench's search log and two of its readings: the untrimmed duty over
the window of the first reading, the trimmed duty over the window of the seventh."""

from pathlib import Path

import numpy as np

import measure

PHASES = ("ph0", "ph90", "ph180", "ph270")
BITS = 6
MIDDLE = 32
TOP = 63
SEARCH_RANGE = (0.47, 0.53)
HALVINGS = 8
LEAST_CYCLES = 3
# ngspice prints six digits, so a mean this close to the threshold may have gone either way
DECISION_TOLERANCE = 1e-5
# A detector's filter that starts away from the phase's mean moves the mean by about 0.7% of that
# distance while it charges, so a decision must clear its level by 2% of it (the bench's guard).
SETTLE_GUARD = 0.02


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


def check_settled(steps, thresholds):
    """Every decision lies further from its level than SETTLE_GUARD times the distance between the
    phase's mean and the level that its detector's filter started from."""
    for step in steps[:BITS]:
        for phase in range(len(PHASES)):
            mean = step["mean"][phase]
            margin = abs(mean - thresholds[phase] * step["supply"])
            distance = abs(mean - step["start"][phase])
            if margin < SETTLE_GUARD * distance:
                raise measure.MeasureError(
                    f"{PHASES[phase]} step {step['index']}: mean {mean} lies {1e3 * margin:.3f} mV from its level with "
                    f"the filter started {1e3 * distance:.1f} mV away")


def read_search(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: file not found")
    thresholds = None
    steps = []
    reads = {}
    starts = {}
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
            if fields[0] == "start" and len(fields) == 2 + count:
                index = int(fields[1])
                if index in starts:
                    raise ValueError("a repeated start")
                starts[index] = [float(field) for field in fields[2:]]
                continue
            if fields[0] == "read" and len(fields) == 6 and fields[2] == "from" and fields[4] == "to":
                index, start, end = int(fields[1]), float(fields[3]), float(fields[5])
                if index in reads or not 0 <= start < end:
                    raise ValueError("a repeated read or an empty window")
                reads[index] = (start, end)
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
    indices = [step["index"] for step in steps]
    if sorted(reads) != indices:
        raise measure.MeasureError(f"{path}: windows for steps {sorted(reads)}, steps {indices}")
    if sorted(starts) != indices:
        raise measure.MeasureError(f"{path}: start levels for steps {sorted(starts)}, steps {indices}")
    for step in steps:
        step["window"] = reads[step["index"]]
        step["start"] = starts[step["index"]]
    return thresholds, steps


# Duty from vdd/2 crossings

def duty_pct(time, value, vdd, start, end):
    """Mean high share of the whole periods between rising vdd/2 crossings inside [start, end]."""
    if time[0] > start or time[-1] < end:
        raise measure.MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold {start:g} to {end:g} s")
    rising = measure.rising_edges(time, value, threshold=0.5 * vdd)
    falling = measure.falling_edges(time, value, threshold=0.5 * vdd)
    rising = rising[(rising >= start) & (rising <= end)]
    shares = []
    for first, second in zip(rising[:-1], rising[1:]):
        between = falling[(falling > first) & (falling < second)]
        if between.size != 1:
            raise measure.MeasureError("a period without exactly one falling edge")
        shares.append((between[0] - first) / (second - first))
    if len(shares) < LEAST_CYCLES:
        raise measure.MeasureError(f"{len(shares)} whole periods, at least {LEAST_CYCLES} needed")
    return 100.0 * float(np.mean(shares))


def duties(time, waves, vdd, window):
    return [duty_pct(time, waves[name], vdd, *window) for name in PHASES]


def main(arguments):
    folder, vdd = measure.signoff_run()

    thresholds, steps = read_search(folder / "duty_search.txt")
    values, limits = replay(steps, thresholds)
    check_settled(steps, thresholds)
    time, waves = measure.read_wrdata(folder / "duty_first.dat", PHASES)
    before = duties(time, waves, vdd, steps[0]["window"])
    time, waves = measure.read_wrdata(folder / "duty_last.dat", PHASES)
    after = duties(time, waves, vdd, steps[-1]["window"])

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
