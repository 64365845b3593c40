#!/usr/bin/env python3
"""Ring bench figures from $SIGNOFF_DIR/ring_bands.txt."""

import os
from pathlib import Path

import measure

BANDS = 16
VLO_SHARE = 0.2917
VHI_SHARE = 0.7083
WINDOW_TOLERANCE = 0.005


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    bands = measure.read_bands(Path(folder) / "ring_bands.txt")
    if sorted(bands) != list(range(BANDS)):
        raise measure.MeasureError(f"expected bands 0..{BANDS - 1}, found {sorted(bands)}")

    # window edges against the corner supply
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    vdd = float(supply)
    vctrl = bands[0][0]
    for name, value, share in (("vlo", vctrl[0], VLO_SHARE), ("vhi", vctrl[-1], VHI_SHARE)):
        if abs(value - share * vdd) > WINDOW_TOLERANCE:
            raise measure.MeasureError(
                f"{name} in the table is {value:.4g} V, expected {share * vdd:.4g} V at vdd {vdd:g} V")

    figures = measure.band_figures(bands)
    lines = [(name, figures[name]) for name in ("fmin_mhz", "fmax_mhz", "overlap_pct")]
    lines += [(f"kvco_b{band}_mhz_per_v", figures["kvco"][band]) for band in sorted(bands)]
    lines += [(name, figures[name]) for name in (
        "kvco_local_min_mhz_per_v", "kvco_local_max_mhz_per_v", "kvco_local_ratio_min")]
    measure.print_figures(lines)


if __name__ == "__main__":
    measure.command_line("ring_measure", main, (measure.MeasureError, ValueError))
