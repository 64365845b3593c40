#!/usr/bin/env python3
"""Ring tuning curves: frequency against vctrl for every band."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure


def plot(table_path, image_path):
    bands = measure.read_bands(table_path)
    measure.check_bands(bands)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.get_cmap("viridis")
    last = max(bands)
    for band in sorted(bands):
        vctrl, freq = bands[band]
        axes.plot(vctrl, freq, marker=".", color=colours(band / max(last, 1)),
                  label=f"band {band}" if band in (0, last) else None)

    # window edges
    vctrl = bands[0][0]
    for edge in (vctrl[0], vctrl[-1]):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=0.8)

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning curves")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize="small")
    figure.tight_layout()
    figure.savefig(image_path)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        raise measure.MeasureError("usage: plot_tuning.py RING_BANDS_TXT OUT.png")
    plot(*arguments)


if __name__ == "__main__":
    measure.command_line("plot_tuning", main)
