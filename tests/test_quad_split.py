import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASE = Path(__file__).resolve().parent / "cases" / "quad_split"
sys.path.insert(0, str(SCRIPTS))

import quad_split  # noqa: E402
from quad_split import SplitError  # noqa: E402

VDD = 1.14


@pytest.fixture
def cells():
    return quad_split.read_cells((CASE / "cells.spice").read_text())


@pytest.fixture
def deck():
    return (CASE / "deck.sp").read_text()


# Netlists and groups

@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("0.13u", 1.3e-7), ("5.77U", 5.77e-6), ("2meg", 2e6),
                                         ("19.2u", 1.92e-5), ("3", 3.0), ("1.5e-6", 1.5e-6)])
def test_spice_numbers(text, value):
    assert quad_split.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_garbled_number_fails():
    with pytest.raises(SplitError):
        quad_split.spice_number("u1")


def test_ring_devices_fall_in_their_groups(cells):
    groups = {device.name: quad_split.ring_group(device) for device in cells["ring"]}
    assert groups == {
        "x0": "pair", "x1": "tail", "x2": "loads", "x3": "varactors and bank", "x4": "varactors and bank",
        "x5": "varactors and bank", "x6": "varactors and bank", "x7": "varactors and bank",
        "x8": "varactors and bank", "x9": "varactors and bank", "x10": "tracking unit",
        "x11": "tracking unit", "x12": "tracking unit",
    }


def test_unknown_ring_device_fails():
    stray = quad_split.Device("x99", ["x1_other", "vss"], "cap_cmim", {})
    with pytest.raises(SplitError):
        quad_split.ring_group(stray)


def test_unknown_buffer_device_fails():
    with pytest.raises(SplitError):
        quad_split.buffer_group(quad_split.Device("xm99", ["a", "b", "c", "d"], "sg13_lv_nmos", {}))


def test_mos_goes_back_to_its_drawn_size(cells):
    pair = cells["ring"][0]
    assert pair.alter_lines("xring.x0") == [
        "alter @n.xring.x0.nsg13_lv_nmos[w]=4e-06", "alter @n.xring.x0.nsg13_lv_nmos[l]=1.3e-07",
        "alter @n.xring.x0.nsg13_lv_nmos[delvto]=0", "alter @n.xring.x0.nsg13_lv_nmos[factuo]=1"]


def test_resistor_and_capacitor_go_back_to_no_draw(cells):
    load, cap = cells["ring"][2], cells["ring"][6]
    assert load.alter_lines("xring.x2") == ["alter @n.xring.x2.nr1[nsmm_rsh]=1", "alter @n.xring.x2.nr1[nsmm_w]=1",
                                            "alter @n.xring.x2.nr1[nsmm_l]=1"]
    assert cap.alter_lines("xring.x6") == ["alter @c.xring.x6.c1[scale]=1"]


def test_groups_cover_every_instance(cells, deck):
    instances = quad_split.top_instances(deck)
    assert instances["xbuf180"] == "cml2cmos" and instances["xring"] == "ring"
    groups = quad_split.groups_of(cells, instances)
    assert len(groups["pair"]) == 4
    assert len(groups["loads"]) == 3
    assert len(groups["bias"]) == 4 + 3
    # five buffers, the dummy too
    assert len(groups["input pair and tail"]) == 5 * 4
    assert "alter @n.xbufd2.xm24.nsg13_lv_nmos[l]=4e-06" in groups["trim"]
    assert not any("xrctl" in line or "xc0" in line for lines in groups.values() for line in lines)


def test_missing_cell_fails(cells, deck):
    del cells["bias"]
    with pytest.raises(SplitError):
        quad_split.groups_of(cells, quad_split.top_instances(deck))


# Decks

def test_altered_deck_keeps_the_sample(deck):
    altered = quad_split.altered_deck(deck, ["alter @n.xring.x0.nsg13_lv_nmos[delvto]=0"])
    head = deck[:deck.index(".control")]
    assert altered.startswith(head)
    control = altered[altered.index(".control"):].splitlines()
    assert control.index("alter @n.xring.x0.nsg13_lv_nmos[delvto]=0") == control.index("run") - 1
    assert control[control.index("run") + 1] == "print " + " ".join(quad_split.SENTINELS)


def test_deck_without_run_fails(deck):
    with pytest.raises(SplitError):
        quad_split.altered_deck(deck.replace("\nrun\n", "\n"), [])


def test_offset_deck_moves_the_phase_buffers(deck):
    shifts = {"xbuf0": 0.001, "xbuf90": -0.002, "xbuf180": 0.0, "xbuf270": 0.0}
    text = quad_split.offset_deck(deck, {"1": 0.85, "3": 0.86}, shifts, 0.15, 1e-3)
    lines = text.splitlines()
    assert "xbuf180 xbuf180_inp xbuf180_inn ph180 t2m0 t2m1 t2m2 t2m3 t2m4 t2s vbn vdd 0 cml2cmos" in lines
    assert "xbufd2 s2n s2p dummy2 0 0 0 0 0 0 vbn vdd 0 cml2cmos" in lines
    assert "vxbuf90_shift xbuf90_dif dif -0.002000000" in lines
    assert "exbuf90_p xbuf90_inp cm3 xbuf90_dif 0 0.5" in lines
    assert "exbuf180_n xbuf180_inn cm1 xbuf180_dif 0 -0.5" in lines
    assert "vcm1 cm1 0 0.850000" in lines
    assert not any(line.startswith(".tran") for line in lines)
    assert text.startswith(deck[:deck.index("xbuf0")])


def test_offset_deck_on_the_wrong_stage_fails(deck):
    shifts = dict.fromkeys(quad_split.PHASE_BUFFERS, 0.0)
    with pytest.raises(SplitError):
        quad_split.offset_deck(deck.replace("xbuf90 s3p s3n", "xbuf90 s2p s2n"), {"1": 0.8, "3": 0.8},
                               shifts, 0.15, 1e-3)


def test_offset_deck_without_a_buffer_fails(deck):
    shifts = dict.fromkeys(quad_split.PHASE_BUFFERS, 0.0)
    with pytest.raises(SplitError):
        quad_split.offset_deck(deck.replace("xbuf270 ", "xbuf271 "), {"1": 0.8, "3": 0.8}, shifts, 0.15, 1e-3)


# Figures

def transfer(sweep, offset, gain=400.0):
    return VDD / 2 * (1 + np.tanh(gain * (sweep - offset)))


@pytest.mark.parametrize("first, second", [(0.012, -0.007), (-0.007, 0.012)])
def test_offsets_known_answer(first, second):
    sweep = np.arange(-0.15, 0.15 + 1e-9, 1e-3)
    found = quad_split.offsets(sweep, {"ph0": transfer(sweep, first), "ph90": transfer(sweep, second)}, VDD)
    assert found["ph0"] == pytest.approx(first, abs=2e-5)
    assert found["ph90"] == pytest.approx(second, abs=2e-5)


def test_offset_of_a_falling_output_is_found_too():
    sweep = np.arange(-0.05, 0.05 + 1e-9, 1e-3)
    found = quad_split.offsets(sweep, {"ph0": VDD - transfer(sweep, 0.0215)}, VDD)
    assert found["ph0"] == pytest.approx(0.0215, abs=2e-5)


def test_output_that_never_turns_fails():
    sweep = np.arange(-0.05, 0.05 + 1e-9, 1e-3)
    with pytest.raises(SplitError):
        quad_split.offsets(sweep, {"ph0": transfer(sweep, 0.2)}, VDD)


def test_output_that_turns_twice_fails():
    sweep = np.arange(-0.05, 0.05 + 1e-9, 1e-3)
    with pytest.raises(SplitError):
        quad_split.offsets(sweep, {"ph0": transfer(sweep, -0.02) - transfer(sweep, 0.02)}, VDD)


def test_crossing_level_of_each_stage():
    period = 2e-9
    time = np.linspace(0, 25 * period, 25 * 200 + 1)
    stage1 = 0.15 * np.sin(2 * np.pi * time / period)
    stage3 = 0.15 * np.sin(2 * np.pi * time / period - np.pi / 2)
    waves = {"s1p": 0.85 + stage1 + 0.05 * stage1 ** 2, "s1n": 0.85 - stage1 + 0.05 * stage1 ** 2,
             "s3p": 0.92 + stage3, "s3n": 0.92 - stage3}
    levels = quad_split.crossing_levels(time, waves)
    assert levels["1"] == pytest.approx(0.85, abs=1e-4)
    assert levels["3"] == pytest.approx(0.92, abs=1e-4)


PLAN = (("pair", "input pair and tail"), ("bias", None))


def split_case():
    """A sample whose pair error is 2 deg, its input pair's 5 deg and the nominal pattern 0.5 deg."""
    nominal_ring = np.array([0.5, -0.5, 0.5, -0.5])
    pair = np.array([2.0, 0.0, -2.0, 0.0])
    buffer_pair = np.array([0.0, 5.0, 0.0, -5.0])
    ring = nominal_ring + pair
    output = ring + buffer_pair
    runs = [(output - pair - buffer_pair, ring - pair), (output, ring)]
    return (output, ring), (nominal_ring, nominal_ring), runs


def test_shares_known_answer():
    full, nominal, runs = split_case()
    parts, share = quad_split.shares(full, nominal, runs, PLAN)
    # output 2.5, 4.5, -1.5, -5.5 deg, 59 square degrees
    assert np.allclose(full[0], [2.5, 4.5, -1.5, -5.5])
    assert np.allclose(parts["pair"], [2, 0, -2, 0])
    assert np.allclose(parts["input pair and tail"], [0, 5, 0, -5])
    assert np.allclose(parts["bias"], 0)
    assert share["pair"] == pytest.approx(800 / 59)
    assert share["input pair and tail"] == pytest.approx(5000 / 59)
    assert share["none"] == pytest.approx(100 / 59)
    assert sum(share.values()) == pytest.approx(100)


def test_ring_group_is_read_at_the_ring():
    # Removing the pair moves the ring by the pair's part and the buffers' delays by 0.4 deg more.
    full, nominal, _ = split_case()
    output, ring = full
    pair = np.array([2.0, 0.0, -2.0, 0.0])
    slope = np.array([0.4, -0.4, 0.0, 0.0])
    run = (output - pair - slope, ring - pair)
    parts = quad_split.shares(full, nominal, [run], (("pair", "inverters"),))[0]
    assert np.allclose(parts["pair"], pair)
    assert np.allclose(parts["inverters"], slope)
    swapped = quad_split.shares(full, nominal, [run[::-1]], (("pair", "inverters"),))[0]
    assert not np.allclose(swapped["pair"], pair)


def test_sample_without_error_fails():
    zero = np.zeros(4)
    with pytest.raises(SplitError):
        quad_split.shares((zero, zero), (zero, zero), [(zero, zero)] * 2, PLAN)


def test_table_gives_mean_and_spread():
    full, nominal, runs = split_case()
    rows = []
    for number, scale in ((1, 1.0), (2, 2.0)):
        scaled = [(output * scale, ring * scale) for output, ring in runs]
        sample = (full[0] * scale, full[1] * scale)
        parts, share = quad_split.shares(sample, nominal, scaled, quad_split.PAIRED_RUNS[:1] + ((None, None),))
        for group in quad_split.COLUMNS:
            parts.setdefault(group, np.zeros(4))
            share.setdefault(group, 0.0)
        rows.append({"sample": number, "full": sample, "parts": parts, "share": share,
                     "offset": [10.0 * scale, -5.0, 0.0, 1.0]})
    text = quad_split.table(rows, nominal)
    mean = next(line for line in text.splitlines() if line.split()[:1] == ["mean"]).split()
    spread = next(line for line in text.splitlines() if line.split()[:1] == ["std"]).split()
    assert float(mean[1]) == pytest.approx((2.5 + 5) / 2, abs=0.01)
    assert float(mean[2]) == pytest.approx((5.5 + 11) / 2, abs=0.01)
    assert float(mean[3]) == pytest.approx(15.0, abs=0.05)
    assert float(spread[3]) == pytest.approx(np.std([10, 20], ddof=1), abs=0.05)


# Script

def test_script_without_a_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "quad_split.py"), str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_script_with_a_sample_missing_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spice").mkdir(parents=True)
    (run / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    folder = run / "spec" / "quad" / "ss_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text((CASE / "deck.sp").read_text())
    result = subprocess.run([sys.executable, str(SCRIPTS / "quad_split.py"), str(run), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_table_takes_the_worst_pair_in_either_place(order):
    output = np.array([1.0, -4.0, 2.5, 0.5])[list(order)]
    ring = np.array([-0.5, 1.5, -2.0, 1.0])[list(order)]
    parts = dict.fromkeys(quad_split.COLUMNS, np.zeros(4))
    share = dict.fromkeys(quad_split.COLUMNS, 0.0)
    row = {"sample": 1, "full": (output, ring), "parts": parts, "share": share, "offset": [0.0] * 4}
    first = quad_split.table([row], (np.zeros(4), np.zeros(4))).splitlines()[1].split()
    assert float(first[1]) == pytest.approx(2.0)
    assert float(first[2]) == pytest.approx(4.0)


TRUE_OFFSETS = {"ph0": 0.0087, "ph90": -0.0331, "ph180": 0.0004, "ph270": 0.0215}


def fake_sweep(folder, deck_text, cells_text, environment, keep=False):
    """Writes what the DC sweep of buffers with TRUE_OFFSETS would give, from the deck's shifts."""
    shifts, span, step = {}, None, None
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0].endswith("_shift"):
            shifts[words[0][1:-len("_shift")]] = float(words[3])
        elif words[:2] == ["dc", "vdif"]:
            span, step = float(words[3]), float(words[4])
    sweep = np.arange(-span, span + step / 2, step)
    folder.mkdir(parents=True, exist_ok=True)
    columns = []
    for name, (phase, _) in quad_split.PHASE_BUFFERS.items():
        columns += [sweep, transfer(sweep + shifts[name], TRUE_OFFSETS[phase])]
    np.savetxt(folder / "offset.dat", np.column_stack(columns))
    return dict.fromkeys(quad_split.SENTINELS, "1"), 1.0


def test_offset_sweeps_find_each_buffer(monkeypatch, tmp_path, deck):
    monkeypatch.setattr(quad_split, "run_ngspice", fake_sweep)
    _, seconds, found = quad_split.offset_job(tmp_path, deck, "", {"1": 0.85, "3": 0.85}, VDD, {})
    assert seconds == 2.0
    for phase, offset in TRUE_OFFSETS.items():
        assert found[phase] == pytest.approx(offset, abs=2e-6)


def test_finished_run_is_read_again_only_for_the_same_deck(tmp_path):
    (tmp_path / "run.sp").write_text("deck")
    (tmp_path / "cells.spice").write_text("cells")
    (tmp_path / "run.log").write_text("\n".join(f"{name} = 1" for name in quad_split.SENTINELS))
    assert quad_split.finished(tmp_path, "deck", "cells")
    assert not quad_split.finished(tmp_path, "other deck", "cells")
    (tmp_path / "run.log").write_text("ngspice stopped")
    assert not quad_split.finished(tmp_path, "deck", "cells")
