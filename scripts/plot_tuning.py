#!/usr/bin/env python3
"""Ring tuning curves: frequency against vctrl for every band, with the window's trip points."""

import math
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure

TRIP = re.compile(r"^\s*(vlo_trip_v|vhi_trip_v)\s*=\s*(\S+)\s*$")


def window_edges(log_path):
    """vlo and vhi as the window bench printed them (vlo_trip_v, vhi_trip_v), each exactly once."""
    try:
        lines = open(log_path).read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{log_path}: {error}")
    found = {}
    for line in lines:
        if match := TRIP.match(line):
            if match[1] in found:
                raise measure.MeasureError(f"{log_path}: {match[1]} is printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise measure.MeasureError(f"{log_path}: {match[1]} is no number: {match[2]}")
    for name in ("vlo_trip_v", "vhi_trip_v"):
        if name not in found or not math.isfinite(found[name]):
            raise measure.MeasureError(f"{log_path}: no {name}")
    vlo, vhi = found["vlo_trip_v"], found["vhi_trip_v"]
    if not 0 < vlo < vhi:
        raise measure.MeasureError(f"{log_path}: vlo {vlo} V and vhi {vhi} V are no window")
    return vlo, vhi


def plot(table_path, window_log, image_path, caption):
    bands = measure.read_bands(table_path)
    measure.check_bands(bands)
    vlo, vhi = window_edges(window_log)
    swept = bands[0][0]
    if not (swept[0] <= vlo and vhi <= swept[-1]):
        raise measure.MeasureError(f"the window {vlo} to {vhi} V lies outside the swept {swept[0]} to {swept[-1]} V")

    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    colours = plt.get_cmap("viridis")
    last = max(bands)
    for band in sorted(bands):
        vctrl, freq = bands[band]
        axes.plot(vctrl, freq, marker=".", color=colours(band / max(last, 1)),
                  label=f"band {band}" if band in (0, last) else None)

    for edge, name, side in ((vlo, "vlo", 1), (vhi, "vhi", -1)):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
        axes.annotate(f"{name} {edge:.3f} V", (edge, 0.03), xycoords=("data", "axes fraction"),
                      xytext=(3 * side, 0), textcoords="offset points", fontsize="x-small", color="grey",
                      ha="left" if side > 0 else "right")

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning curves")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize="small")
    figure.text(0.01, 0.01, caption, fontsize="x-small")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(image_path)
    plt.close(figure)
    return vlo, vhi


def main(arguments):
    if len(arguments) != 4:
        raise measure.MeasureError("usage: plot_tuning.py RING_BANDS_TXT WINDOW_RUN_LOG OUT.png CAPTION")
    plot(*arguments)


if __name__ == "__main__":
    measure.command_line("plot_tuning", main)
