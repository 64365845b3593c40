import sys

import numpy as np
import pytest

from test_measure import SCRIPTS, T_REF, clock_wave, fit_record

sys.path.insert(0, str(SCRIPTS))
import loop_bench  # noqa: E402

STEP = 10e-12


def write_pairs(path, time, columns):
    data = np.empty((time.size, 2 * len(columns)))
    for k, column in enumerate(columns):
        data[:, 2 * k] = time
        data[:, 2 * k + 1] = column
    np.savetxt(path, data, fmt="%.10e")


@pytest.fixture
def corner(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


# Decks

def test_deck_appends_preset_and_replaces_control(corner):
    text = loop_bench.deck("loop_fit", {"band": 6, "vc0": 0.61},
                           loop_bench.control("v(s1p)", 48e-9, "fit.dat", 10e-12))
    assert text.startswith("* loop_fit at tt\n")
    assert ".param band=6\n.param vc0=0.61\n" in text
    assert text.count(".control") == 1 and "tran 10p 48.0000n" in text and "wrdata fit.dat v(s1p)" in text
    assert ".include ../" not in text


def test_control_step_default_is_20_ps():
    assert "tran 20p 60.0000n\n" in loop_bench.control("v(div)", 60e-9, "start.dat")


def test_deck_without_one_control_block_fails(corner, monkeypatch, tmp_path):
    benches = tmp_path / "root" / "benches"
    benches.mkdir(parents=True)
    (benches / "bare.sp").write_text("bare deck\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(loop_bench, "ROOT", tmp_path / "root")
    with pytest.raises(SystemExit, match="exactly one .control"):
        loop_bench.deck("bare", {}, loop_bench.control("v(a)", 1e-9, "a.dat"))


# Start run and fit, with the simulator replaced by known records

def test_start_run_known_answers(corner, monkeypatch):
    div = np.array([4e-9, 27.5e-9, 51.0e-9])
    ph0 = 1e-9 + np.arange(40) / 497e6
    time = np.arange(0, 60e-9, STEP)

    def simulate(folder, name, text):
        assert name == "loop_start" and "tran 20p 60.0000n" in text
        write_pairs(folder / "start.dat", time, [clock_wave(time, div, T_REF), clock_wave(time, ph0, 1 / 497e6)])

    monkeypatch.setattr(loop_bench, "deck", lambda name, values, control_block=None: control_block)
    monkeypatch.setattr(loop_bench, "simulate", simulate)
    edge, freq = loop_bench.start_run(corner, "loop", {}, "ph0")
    assert edge == pytest.approx(51.0e-9, abs=1e-12)
    assert freq == pytest.approx(497e6, rel=1e-5)


def test_start_run_without_divider_edge_fails(corner, monkeypatch):
    time = np.arange(0, 60e-9, STEP)

    def simulate(folder, name, text):
        ph0 = 1e-9 + np.arange(40) / 500e6
        write_pairs(folder / "start.dat", time, [clock_wave(time, [4e-9, 27.5e-9], T_REF),
                                                 clock_wave(time, ph0, 2e-9)])

    monkeypatch.setattr(loop_bench, "deck", lambda name, values, control_block=None: control_block)
    monkeypatch.setattr(loop_bench, "simulate", simulate)
    with pytest.raises(SystemExit, match="no divider edge"):
        loop_bench.start_run(corner, "loop", {}, "ph0")


def test_reference_follows_first_edge():
    assert loop_bench.reference_at(51.3e-9) == {"tref": "51.3000n", "tcp": "53.3000n"}


@pytest.mark.parametrize("freq_b, kvco", [(510e6, 250e6), (490e6, -250e6)])
def test_fit_known_answers(corner, monkeypatch, freq_b, kvco):
    time, vd, vctrl, current, period = fit_record(freq_b=freq_b)

    def simulate(folder, name, text):
        assert name == "loop_fit" and "tran 10p" in text
        write_pairs(folder / "fit.dat", time, [0.9 + vd / 2, 0.9 - vd / 2, vctrl, current])

    monkeypatch.setattr(loop_bench, "deck", lambda name, values, control_block=None: control_block)
    monkeypatch.setattr(loop_bench, "simulate", simulate)
    found = loop_bench.fit(corner, {"band": 6, "vc0": 0.6}, 500e6)
    assert found["kvco"] == pytest.approx(kvco, rel=1e-3)
    assert found["cvctrl"] == pytest.approx(400e-15, rel=1e-3)
