import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import duty_offset  # noqa: E402

NETLIST = """** sch_path: duty_det.sch
**.subckt duty_det in clk sel_hi sel_lo duty_hi vdd vss
*.ipin in
XR1 in a1 vss rppd w=0.5u l=194u m=1 b=0
XM21 x1 avg tail vss sg13_lv_nmos w=12u l=1u ng=6 m=1
XM22 x2 ref tail vss sg13_lv_nmos w=12u l=1u ng=6 m=1
**.ends
.end
"""


def test_every_device_keeps_its_mismatch_by_default():
    lines = duty_offset.cell_lines(NETLIST)
    assert lines[0] == ".subckt duty_det in clk sel_hi sel_lo duty_hi vdd vss"
    assert lines[-1] == ".ends"
    assert not any("mm_ok" in line for line in lines)


def test_only_kept_devices_keep_their_mismatch():
    lines = duty_offset.cell_lines(NETLIST, keep={"M21", "M22"})
    assert lines[1].endswith("b=0 mm_ok=0")
    assert not lines[2].endswith("mm_ok=0") and not lines[3].endswith("mm_ok=0")


def test_netlist_without_subcircuit_fails():
    with pytest.raises(ValueError):
        duty_offset.cell_lines("XM1 a b c d sg13_lv_nmos\n")


def test_deck_searches_every_cell_and_reads_the_chosen_edge():
    deck = duty_offset.deck(duty_offset.cell_lines(NETLIST), 3, "ss", 2, 2, 10)
    assert "cornerMOSlv.lib mos_ss_mismatch" in deck and ".option seed=2" in deck
    assert deck.count(" duty_det\n") == 3
    assert "tran 5p 24n 0 20p" in deck
    nominal = duty_offset.deck(duty_offset.cell_lines(NETLIST), 3, "tt", 1, 1, 10, mismatch=False)
    assert "cornerMOSlv.lib mos_tt\n" in nominal and "tran 5p 4n 0 20p" in nominal


def test_figures_in_millivolts_about_half_the_supply():
    values = duty_offset.figures([0.5, 0.5 + 0.003 / 1.2], 1.2)
    assert values["threshold_sd_mv"] == pytest.approx(1.5)
    assert values["threshold_max_pct"] == pytest.approx(50.25)


def test_threshold_at_the_range_end_fails():
    with pytest.raises(ValueError):
        duty_offset.figures([0.5, 0.5599], 1.2)


def test_outer_taps_are_selected_and_read_against_their_share():
    deck = duty_offset.deck(duty_offset.cell_lines(NETLIST), 2, "ss", 1, 1, 10, select="lo")
    assert "xd0 in0 clk0 0 hi dh0 vdd 0 duty_det" in deck
    values = duty_offset.figures([0.485, 0.485 + 0.002 / 1.14], 1.14, tap=duty_offset.TAPS["lo"])
    assert values["threshold_sd_mv"] == pytest.approx(1.0)
