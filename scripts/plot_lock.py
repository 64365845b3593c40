#!/usr/bin/env python3
"""Lock transient: phase error per reference cycle and vctrl against time."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure
from loop_measure import VECTORS


def plot(data_path, image_path, caption):
    time, values = measure.read_wrdata(data_path, VECTORS)
    ref = measure.rising_edges(time, values["ref"])
    div = measure.rising_edges(time, values["div"])
    matched, errors = measure.phase_errors(ref, div)
    if matched.size == 0:
        raise measure.MeasureError("no ref edge has a div edge within half a reference period")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    upper.plot(matched * 1e6, errors * 1e12, marker=".", linewidth=0.8)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.set_title("Lock transient (positive: div lags ref)")
    upper.grid(True, linewidth=0.3)

    lower.plot(time * 1e6, values["vctrl"], linewidth=0.8)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("vctrl (V)")
    lower.grid(True, linewidth=0.3)

    figure.text(0.01, 0.01, caption, fontsize="x-small")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(image_path)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 3:
        raise measure.MeasureError("usage: plot_lock.py LOOP_DAT OUT.png CAPTION")
    plot(*arguments)


if __name__ == "__main__":
    measure.command_line("plot_lock", main)
