import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_scripts import figures

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
ROOT = SCRIPTS.parent
VLO = 7 / 24
VMID = 11 / 24
VHI = 15 / 24


def run(folder, arguments=(), vdd="1.2"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPTS / "ring_measure.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def write(path, rows):
    path.write_text("# band vctrl freq_mhz\n" + "".join(f"{b} {v:.5f} {f:.6f}\n" for b, v, f in rows))


def edge_rows(vdd=1.2, first=900.0, step=0.92, low_share=0.8, scale=None):
    """Band b runs first step^b at vhi and low_share of that at vlo."""
    scale = scale or {}
    rows = []
    for band in range(16):
        high = first * step ** band * scale.get(band, 1.0)
        rows += [(band, VLO * vdd, high * low_share), (band, VHI * vdd, high)]
    return rows


# Window edges

def test_edges_known_answers(tmp_path):
    write(tmp_path / "ring_bands.txt", edge_rows())
    values = figures(run(tmp_path))
    assert values["fmax_mhz"] == pytest.approx(900, rel=1e-6)
    assert values["fmin_mhz"] == pytest.approx(900 * 0.92 ** 15 * 0.8, rel=1e-6)
    assert values["overlap_pct"] == pytest.approx(100 * (0.92 / 0.8 - 1), rel=1e-5)
    assert values["kvco_b0_mhz_per_v"] == pytest.approx(900 * 0.2 / (8 / 24 * 1.2), rel=1e-5)
    assert sum(name.startswith("kvco_b") for name in values) == 16


def test_edges_least_overlap_in_either_order(tmp_path):
    # one band 4% slow narrows its overlap with the band above it, low in the table and high in it
    for band in (2, 12):
        write(tmp_path / "ring_bands.txt", edge_rows(scale={band: 0.96}))
        values = figures(run(tmp_path))
        assert values["overlap_pct"] == pytest.approx(100 * (0.92 * 0.96 / 0.8 - 1), rel=1e-5)


def test_edges_window_follows_supply(tmp_path):
    write(tmp_path / "ring_bands.txt", edge_rows(vdd=1.14))
    assert figures(run(tmp_path, vdd="1.14"))["overlap_pct"] > 0
    result = run(tmp_path, vdd="1.2")
    assert result.returncode != 0 and "vlo" in result.stderr
    assert run(tmp_path, vdd=None).returncode != 0


def test_edges_missing_band_fails(tmp_path):
    write(tmp_path / "ring_bands.txt", [row for row in edge_rows() if row[0] != 15])
    result = run(tmp_path)
    assert result.returncode != 0 and "0..15" in result.stderr


def test_edges_extra_point_fails(tmp_path):
    write(tmp_path / "ring_bands.txt", edge_rows() + [(3, VMID * 1.2, 700.0)])
    result = run(tmp_path)
    assert result.returncode != 0 and "3 vctrl points" in result.stderr


def test_edges_rising_band_fails(tmp_path):
    write(tmp_path / "ring_bands.txt", edge_rows(step=1.01))
    result = run(tmp_path)
    assert result.returncode != 0 and "does not fall" in result.stderr


def test_edges_garbled_or_missing_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0 and "not found" in result.stderr
    write(tmp_path / "ring_bands.txt", edge_rows())
    text = (tmp_path / "ring_bands.txt").read_text().replace("900.000000", "900,000000")
    (tmp_path / "ring_bands.txt").write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0 and "expected 'band vctrl freq_mhz'" in result.stderr
    assert run(None).returncode != 0


# Local Kvco curves

def curve_rows(slopes, vdd=1.2, first=800.0, step=0.92):
    """Six levels 20 mV either side of each window point, with the given local slopes (MHz/V) of
    band b at vlo, vmid and vhi scaled by step^b."""
    rows = []
    for band in range(16):
        scale = step ** band
        for centre, slope in zip((VLO, VMID, VHI), slopes.get(band, slopes["all"])):
            at = first * scale * (1 + 0.5 * (centre - VMID))
            for side in (-1, 1):
                rows.append((band, centre * vdd + side * 0.02, at + side * 0.02 * slope * scale))
    return rows


def test_curves_known_answers(tmp_path):
    write(tmp_path / "ring_bands.txt", curve_rows({"all": (400, 500, 450)}))
    values = figures(run(tmp_path, ["--curves"]))
    assert values["kvco_vlo_b0_mhz_per_v"] == pytest.approx(400, rel=1e-4)
    assert values["kvco_vmid_b0_mhz_per_v"] == pytest.approx(500, rel=1e-4)
    assert values["kvco_vhi_b15_mhz_per_v"] == pytest.approx(450 * 0.92 ** 15, rel=1e-4)
    assert values["kvco_edge_ratio_min"] == pytest.approx(0.8, rel=1e-4)


def test_curves_worst_ratio_in_either_order(tmp_path):
    for band, slopes, expected in ((1, (500, 500, 300), 0.6), (14, (250, 500, 500), 0.5)):
        write(tmp_path / "ring_bands.txt", curve_rows({"all": (450, 500, 480), band: slopes}))
        assert figures(run(tmp_path, ["--curves"]))["kvco_edge_ratio_min"] == pytest.approx(expected, rel=1e-4)


def test_curves_wrong_table_fails(tmp_path):
    write(tmp_path / "ring_bands.txt", edge_rows())
    result = run(tmp_path, ["--curves"])
    assert result.returncode != 0 and "vctrl points" in result.stderr
    write(tmp_path / "ring_bands.txt", curve_rows({"all": (400, -10, 450)}))
    result = run(tmp_path, ["--curves"])
    assert result.returncode != 0


def test_unknown_argument_fails(tmp_path):
    write(tmp_path / "ring_bands.txt", edge_rows())
    assert run(tmp_path, ["--bogus"]).returncode != 0
