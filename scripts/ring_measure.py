#!/usr/bin/env python3
"""Ring bench figures from $SIGNOFF_DIR/ring_bands.txt.

Usage: ring_measure.py            range and overlap from the window edges (benches/ring.sp)
       ring_measure.py --curves   local Kvco at vlo, vmid and vhi (benches/ring_curves.sp)
"""

import os
import sys
from pathlib import Path

import numpy as np

import measure
from model_bench import window_fractions

BANDS = 16
WINDOW_TOLERANCE = 0.005
CURVE_STEP = 0.02


def read_table(vdd):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    bands = measure.read_bands(Path(folder) / "ring_bands.txt")
    if sorted(bands) != list(range(BANDS)):
        raise measure.MeasureError(f"expected bands 0..{BANDS - 1}, found {sorted(bands)}")
    return bands


def check_points(bands, expected):
    """Every band holds exactly the expected vctrl points, within the tolerance."""
    for band, (vctrl, _) in sorted(bands.items()):
        if vctrl.size != len(expected):
            raise measure.MeasureError(f"band {band} has {vctrl.size} vctrl points, expected {len(expected)}")
        for value, (name, wanted) in zip(vctrl, expected):
            if abs(value - wanted) > WINDOW_TOLERANCE:
                raise measure.MeasureError(f"{name} of band {band} is {value:.4g} V, expected {wanted:.4g} V")


def check_falling(bands):
    for band in range(BANDS - 1):
        faster, slower = bands[band][1], bands[band + 1][1]
        wrong = np.nonzero(slower >= faster)[0]
        if wrong.size:
            k = wrong[0]
            raise measure.MeasureError(
                f"frequency does not fall from band {band} to {band + 1} at vctrl {bands[band][0][k]:.4g} V "
                f"({faster[k]:.6g} to {slower[k]:.6g} MHz)")


def edge_figures(bands):
    """Range at the window edges, least overlap of neighbouring bands, and each band's span Kvco."""
    check_falling(bands)
    figures = [
        ("fmin_mhz", float(bands[BANDS - 1][1].min())),
        ("fmax_mhz", float(bands[0][1].max())),
    ]
    overlaps = []
    for band in range(BANDS - 1):
        low = bands[band][1].min()
        high = bands[band + 1][1].max()
        overlaps.append(100 * (high - low) / low)
    figures.append(("overlap_pct", float(min(overlaps))))
    for band in range(BANDS):
        vctrl, freq = bands[band]
        kvco = (freq[-1] - freq[0]) / (vctrl[-1] - vctrl[0])
        if kvco == 0:
            raise measure.MeasureError(f"band {band} does not tune between {vctrl[0]:.4g} and {vctrl[-1]:.4g} V")
        figures.append((f"kvco_b{band}_mhz_per_v", float(kvco)))
    return figures


def curve_figures(bands):
    """Local Kvco from the pair of levels about each window point, and the least edge-to-mid ratio."""
    check_falling(bands)
    figures = []
    worst = None
    for band in range(BANDS):
        vctrl, freq = bands[band]
        slopes = [(freq[k + 1] - freq[k]) / (vctrl[k + 1] - vctrl[k]) for k in (0, 2, 4)]
        if slopes[1] <= 0:
            raise measure.MeasureError(f"band {band}: Kvco at vmid is {slopes[1]:.4g} MHz/V")
        for name, slope in zip(("vlo", "vmid", "vhi"), slopes):
            figures.append((f"kvco_{name}_b{band}_mhz_per_v", float(slope)))
        for slope in (slopes[0], slopes[2]):
            ratio = slope / slopes[1]
            if worst is None or ratio < worst:
                worst = ratio
    figures.append(("kvco_edge_ratio_min", float(worst)))
    return figures


def main(arguments):
    curves = arguments == ["--curves"]
    if arguments and not curves:
        raise measure.MeasureError(f"unknown arguments {arguments}")
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    vdd = float(supply)
    window = {name: share * vdd for name, share in window_fractions().items()}
    bands = read_table(vdd)
    if curves:
        expected = [(f"{name}{sign}", window[name] + side * CURVE_STEP)
                    for name in ("vlo", "vmid", "vhi") for sign, side in (("-", -1), ("+", 1))]
        check_points(bands, expected)
        figures = curve_figures(bands)
    else:
        check_points(bands, [("vlo", window["vlo"]), ("vhi", window["vhi"])])
        figures = edge_figures(bands)
    measure.print_figures(figures)


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    measure.command_line("ring_measure", main, (measure.MeasureError, ValueError))
