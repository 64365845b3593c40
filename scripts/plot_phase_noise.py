#!/usr/bin/env python3
"""Phase noise by source from the jitter bench's phase_noise.dat, labelled as an estimate."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure

SOURCES = ("ring", "cp", "lpf", "bias", "ref", "total")


def read_table(path):
    """Offsets and {column: L in dBc/Hz}; every source column and a finite value in each is needed."""
    lines = open(path).read().splitlines()
    names = None
    case = lines[0].lstrip("# ").split(", L in")[0] if lines and lines[0].startswith("# estimate at") else None
    if case is None:
        raise measure.MeasureError(f"{path}: no '# estimate at ...' first line")
    for line in lines:
        if line.startswith("#") and "offset_hz" in line:
            names = line.lstrip("# ").split()
    if names is None or names[0] != "offset_hz":
        raise measure.MeasureError(f"{path}: no '# offset_hz ...' column line")
    missing = [name for name in ("ring_free",) + SOURCES if name not in names]
    if missing:
        raise measure.MeasureError(f"{path}: no column for {', '.join(missing)}")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}")
    if data.shape[1] != len(names) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} names, or a bad value")
    return case, data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k}


def plot(table_path, image_path, caption):
    case, offsets, columns = read_table(table_path)
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    axes.semilogx(offsets, columns["ring_free"], color="grey", linestyle=":", label="ring, free running")
    for name in SOURCES:
        axes.semilogx(offsets, columns[name], linewidth=2.0 if name == "total" else 1.2,
                      color="black" if name == "total" else None, label=name)
    for edge in (10e3, 25e6):
        axes.axvline(edge, color="grey", linewidth=0.6)
    axes.set_ylim(max(-180, min(columns["total"].min(), columns["ref"].min()) - 20), columns["ring_free"].max() + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source in lock, {case.replace('estimate at ', '')}\n"
                   "an estimate from the ISF and .noise, not a noisy simulation", fontsize="medium")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize="small", ncol=2)
    figure.text(0.01, 0.01, caption, fontsize="x-small")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(image_path)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 3:
        raise measure.MeasureError("usage: plot_phase_noise.py PHASE_NOISE_DAT OUT.png CAPTION")
    plot(*arguments)


if __name__ == "__main__":
    measure.command_line("plot_phase_noise", main, (measure.MeasureError, OSError))
