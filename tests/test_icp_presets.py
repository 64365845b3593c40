import subprocess
import sys
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import icp_table  # noqa: E402
import model_bench  # noqa: E402


def corner(name, c0=100e-15, cu=17e-15):
    """A ring of 1.5 kOhm whose varactor falls by 100 fF over 0.3 to 0.8 V, straight."""
    return {"corner": name, "vdd": 1.2, "vlo": 0.35, "vmid": 0.55, "vhi": 0.75, "rl": 1500.0,
            "ring_factor": 1.0, "c0": c0, "cu": cu, "cv_start": 0.3, "cv_step": 0.05,
            "cv_table": [50e-15 - 10e-15 * k for k in range(11)], "t_nom": 27.0, "icp_lsb": 1.25e-6}


def test_lock_vctrl_lands_on_the_target():
    params = corner("tt")
    for band, target in ((0, 800e6), (6, 480e6)):
        vc0 = icp_table.lock_vctrl(params, band, target)
        assert model_bench.frequency(params, band, vc0) == pytest.approx(target, rel=1e-9)


def test_lock_vctrl_stops_at_the_nearer_end():
    params = corner("tt")
    assert icp_table.lock_vctrl(params, 0, 5e9) == pytest.approx(0.85)
    assert icp_table.lock_vctrl(params, 15, 50e6) == pytest.approx(0.25)


def test_presets_take_band_code_and_vctrl_of_each_corner():
    params = [corner("tt"), corner("ss", c0=130e-15), corner("ff", c0=80e-15)]
    rows = [[10 + band, 30 + band, 50 + band] for band in range(16)]
    entries = {section: rest for section, *rest in icp_table.presets(params, rows)}
    assert set(entries) == {"loop.tt-10", "power.tt-12", "loop.ss-12", "loop.ff-8",
                            "jitter.tt-8", "jitter.tt-10", "jitter.tt-12"}
    band, code, vc0, start = entries["loop.ss-12"]
    assert code == 50 + band
    assert band == icp_table.selected_band(params[1], 600e6, None)
    assert model_bench.frequency(params[1], band, vc0) == pytest.approx(600e6, rel=1e-6)
    # a slower corner picks a faster band for the same frequency
    assert entries["loop.ss-12"][0] < entries["power.tt-12"][0]
    assert entries["loop.ff-8"][1] == 10 + entries["loop.ff-8"][0]
    assert entries["power.tt-12"][3] == 0 and entries["loop.tt-10"][3] == 1150
    # the jitter bench takes tt's band and vctrl at every ratio, and no reference edge
    assert entries["jitter.tt-12"][:3] == entries["power.tt-12"][:3]
    assert entries["jitter.tt-10"][:3] == entries["loop.tt-10"][:3]
    assert model_bench.frequency(params[0], entries["jitter.tt-8"][0], entries["jitter.tt-8"][2]) == pytest.approx(400e6, rel=1e-6)
    assert entries["jitter.tt-8"][1] == 10 + entries["jitter.tt-8"][0]
    assert all(entries[f"jitter.tt-{ratio}"][3] is None for ratio in (8, 10, 12))


def test_presets_render_jitter_sections_without_a_reference_edge():
    text = icp_table.render_presets([("loop.tt-10", 6, 13, 0.5591, 1150), ("jitter.tt-8", 9, 14, 0.6, None)], "test")
    assert "[loop.tt-10]\nband = 6\nicp = 13\nvc0 = 0.559\nstart_ps = 1150\n" in text
    assert text.endswith("[jitter.tt-8]\nband = 9\nicp = 14\nvc0 = 0.600\n")


def test_presets_need_every_corner(tmp_path):
    with pytest.raises(ValueError, match="corner ff"):
        icp_table.presets([corner("tt"), corner("ss")], [[16, 16, 16]] * 16)
    files = []
    for name in ("tt", "ss"):
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(corner(name)))
        files.append(str(path))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "icp_table.py"), "--runs", *files,
                             "-o", str(tmp_path / "table.svh"), "--presets", str(tmp_path / "presets.toml")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "corner ff" in result.stderr
    assert not (tmp_path / "presets.toml").exists()
