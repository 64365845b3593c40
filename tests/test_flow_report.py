import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def corner(setup, hold, derate=5.0, cells=5576):
    return {"setup": setup, "hold": hold, "derate": derate, "cells": cells}


# Routing

def test_clean_route_counts_zero():
    assert flow.route_drc_count("", case("flow_route_clean.log")) == 0
    assert flow.antenna_count(case("flow_route_clean.log")) == 0


def test_dirty_route_takes_the_last_counts():
    log = case("flow_route_dirty.log")
    assert flow.route_drc_count(case("flow_route_drc_three.rpt"), log) == 3
    assert flow.antenna_count(log) == 3


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow.FlowError, match="counts 0 violations and its DRC report 3"):
        flow.route_drc_count(case("flow_route_drc_three.rpt"), case("flow_route_clean.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="no violation entry"):
        flow.route_drc_count("violation: Short at Metal2\n", case("flow_route_clean.log"))


def test_log_without_counts_fails():
    with pytest.raises(flow.FlowError, match="routing violations"):
        flow.route_drc_count("", "[INFO DRT-0180] Post processing.\n")
    with pytest.raises(flow.FlowError, match="antenna net count"):
        flow.antenna_count("[INFO ANT-0001] Found 0 pin violations.\n")


def test_unrouted_nets_and_area():
    text = case("flow_route_check.log")
    assert flow.unrouted_count(text) == 2
    assert flow.design_area(text) == 78631.0
    with pytest.raises(flow.FlowError, match="no signal net"):
        flow.unrouted_count("signal_nets = 0\nunrouted_nets = 0\n")
    with pytest.raises(flow.FlowError, match="unrouted net count"):
        flow.unrouted_count("signal_nets = 5538\n")
    with pytest.raises(flow.FlowError, match="design area"):
        flow.design_area("Design area unknown\n")


# Timing

def test_worst_slack_known_answers():
    text = case("flow_timing_slow.log")
    assert flow.worst_slack(text, "max") == 1.2761
    assert flow.worst_slack(text, "min") == 0.2665
    assert flow.cell_count(text) == 5576


def test_worst_slack_missing_or_garbled_fails():
    with pytest.raises(flow.FlowError, match="found 0"):
        flow.worst_slack("worst slack min 0.1\n", "max")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.worst_slack("worst slack max INF-\n", "max")
    with pytest.raises(flow.FlowError, match="found 2"):
        flow.worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")


def test_annotation_accepts_only_floating_drivers():
    flow.check_annotation(case("flow_timing_slow.log"))
    flow.check_annotation(case("flow_timing_fast.log"))
    loaded = case("flow_timing_slow.log").replace("floating clkload1/X\n", "")
    with pytest.raises(flow.FlowError, match="clkload1/X"):
        flow.check_annotation(loaded)
    with pytest.raises(flow.FlowError, match="partly"):
        flow.check_annotation(case("flow_timing_fast.log").replace("Found 0 partially", "Found 4 partially"))
    with pytest.raises(flow.FlowError, match="no parasitic annotation"):
        flow.check_annotation("worst slack max 1.0\n")


def test_derate_read_back():
    assert flow.derate_percent(case("flow_readback.sdc")) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side_and_kind():
    split = ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
             "set_timing_derate -early -net_delay 0.9800\nset_timing_derate -late -net_delay 1.0400\n")
    assert flow.derate_percent(split) == pytest.approx(2.0)
    swapped = split.replace("0.9800", "0.9500").replace("-early -cell_delay 0.9500", "-early -cell_delay 0.9800")
    assert flow.derate_percent(swapped) == pytest.approx(2.0)


def test_derate_of_checks_is_not_a_delay_derate():
    checks = "set_timing_derate -early -cell_check 0.90\nset_timing_derate -late -cell_check 1.10\n"
    with pytest.raises(flow.FlowError, match="no early and late"):
        flow.derate_percent(checks)
    assert flow.derate_percent(checks + case("flow_readback.sdc")) == pytest.approx(5.0)


def test_derate_missing_or_partial_fails():
    with pytest.raises(flow.FlowError, match="no early and late"):
        flow.derate_percent("set_timing_derate -early 0.9500\n")
    with pytest.raises(flow.FlowError, match="net delays"):
        flow.derate_percent("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n")
    with pytest.raises(flow.FlowError, match="clock or data"):
        flow.derate_percent("set_timing_derate -early -clock 0.95\nset_timing_derate -late 1.05\n")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.derate_percent("set_timing_derate -late high\n")


# Figures

def test_figures_take_the_worst_corner_in_either_order():
    slow, fast = corner(-0.20, 0.30), corner(0.90, 0.05)
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        lines = dict(flow.figures(1, 2, 3, corners, 78631.0, 3.87227))
        assert lines["violations"] == "6"
        assert lines["setup_slack_ns"] == "-0.2000"
        assert lines["hold_slack_ns"] == "0.0500"
        assert lines["setup_slack_fast_ns"] == "0.9000"
        assert lines["derate_pct"] == "5.00"
        assert lines["power_mw"] == "3.8723"


def test_figures_take_the_smaller_derate():
    lines = dict(flow.figures(0, 0, 0, {"slow": corner(1, 1, 5.0), "fast": corner(1, 1, 4.0)}, 1.0, 1.0))
    assert lines["derate_pct"] == "4.00"


def test_figures_need_one_netlist():
    with pytest.raises(flow.FlowError, match="different netlists"):
        flow.figures(0, 0, 0, {"slow": corner(1, 1), "fast": corner(1, 1, cells=10)}, 1.0, 1.0)
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.figures(0, 0, 0, {}, 1.0, 1.0)


def test_power_in_milliwatts():
    assert flow.total_power_mw(case("flow_power.log")) == pytest.approx(3.87227)


def test_power_missing_or_garbled_fails():
    with pytest.raises(flow.FlowError, match="no single total"):
        flow.total_power_mw(case("flow_power.log").replace("Total ", "Sum "))
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.total_power_mw(case("flow_power.log").replace("3.872270e-03", "3.87.2e-03"))


# Reports missing from a run

def test_missing_reports_fail(tmp_path):
    with pytest.raises(SystemExit, match="missing report"):
        flow.main(["report", str(tmp_path)])


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit, match="FLOW_HOME"):
        flow.main(["power", str(tmp_path)])


def test_bad_arguments_fail():
    with pytest.raises(SystemExit, match="usage"):
        flow.main([])
    with pytest.raises(SystemExit, match="usage"):
        flow.main(["route", "a", "b"])


# OpenSTA on two flops and a buffer: the derate of flow/ambraq.sdc stretches the path by 5%

def tiny_timing(tmp_path, name, extra):
    script = "\n".join([
        f"read_liberty {flow.library(flow.CORNER_LIBS['slow'])}",
        f"read_verilog {CASES / 'flow_tiny.v'}",
        "link_design tiny",
        "create_clock -name clk -period 10 [get_ports refclk]",
        "set_input_delay 0 -clock clk [get_ports {d presetn}]",
        "set_output_delay 0 -clock clk [get_ports q]",
    ] + extra + [
        f"write_sdc -no_timestamp {tmp_path / name}.sdc",
        "report_worst_slack -max -digits 4",
        "report_checks -to second/D -digits 4",
    ]) + "\n"
    return flow.sta(tmp_path, name, script)


def test_sdc_derate_in_opensta(tmp_path):
    derate = [line for line in (ROOT / "flow" / "ambraq.sdc").read_text().splitlines()
              if line.startswith("set_timing_derate")]
    assert len(derate) == 2
    plain = tiny_timing(tmp_path, "plain", [])
    derated = tiny_timing(tmp_path, "derated", derate)

    required = float(re.search(r"^\s+(\S+)\s+data required time$", plain, re.M)[1])
    arrival = required - flow.worst_slack(plain, "max")
    assert 0.2 < arrival < 1.0
    assert flow.worst_slack(derated, "max") == pytest.approx(required - 1.05 * arrival, abs=2e-4)
    assert flow.derate_percent((tmp_path / "derated.sdc").read_text()) == pytest.approx(5.0)
    with pytest.raises(flow.FlowError, match="no early and late"):
        flow.derate_percent((tmp_path / "plain.sdc").read_text())


def test_power_of_tiny_design(tmp_path):
    single = flow.typical_power(tmp_path, "tiny_power", CASES / "flow_tiny.v", design="tiny")
    assert 0.001 < single < 0.05


# The power bench adds the logic to the transistor top

sys.path.insert(0, str(ROOT / "scripts"))
import loop_bench  # noqa: E402


class Finished:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, "flow: missing report\n"


def test_power_bench_sums_analog_and_logic(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_RATIO", "12"),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["loop_bench.py", "power"])
    monkeypatch.setattr(loop_bench, "preset", lambda bench, corner, ratio: {"start_ps": "40", "band": 3})
    monkeypatch.setattr(loop_bench, "start_run", lambda *args: (31e-9, 600e6))
    groups = {"ring": 1.5, "buffers": 1.25, "bias": 0.25, "dividers": 0.125, "pfd_cp": 0.25, "window": 0.0625,
              "detectors": 0.03125}
    printed = "total_mw = 3.7700\n" + "".join(f"{group}_mw = {value}\n" for group, value in groups.items())
    decks = []
    monkeypatch.setattr(loop_bench, "simulate", lambda folder, name, text: decks.append(text) or printed)
    monkeypatch.setattr(loop_bench.subprocess, "run", lambda *args, **kwargs: Finished(0, "logic_mw = 1.2500\n"))
    loop_bench.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["analog_mw"] == "3.7700"
    assert lines["logic_mw"] == "1.2500"
    assert lines["total_mw"] == "5.0200"
    assert lines["ring_mw"] == "1.5000"
    assert lines["detectors_mw"] == "0.0312"
    assert lines["other_mw"] == "0.3013"
    # the power run takes the grouped top from the run folder
    assert f".include {(tmp_path / 'ambraq_top_groups.spice').resolve()}" in decks[-1]
    assert "ambraq_top.spice" not in decks[-1].replace("ambraq_top_groups.spice", "")


TOP = """.subckt ambraq_top a vdd vss
xring s1 s2
+ vdd vss ring
xbuf0 s1 out vdd vss cml2cmos
cw s1 vss 10f
.ends ambraq_top
"""


def test_grouped_top_puts_each_group_on_its_own_net(monkeypatch):
    monkeypatch.setattr(loop_bench, "POWER_GROUPS", {"ring": ("xring",), "buffers": ("xbuf0",)})
    text = loop_bench.grouped_top(TOP)
    assert "xring s1 s2 vdd_ring vss ring" in text
    assert "xbuf0 s1 out vdd_buffers vss cml2cmos" in text
    assert "vp_ring vdd vdd_ring 0" in text and "vp_buffers vdd vdd_buffers 0" in text
    assert text.index("vp_buffers") < text.index(".ends")
    assert ".subckt ambraq_top a vdd vss" in text


def test_grouped_top_fails_on_a_block_outside_the_groups(monkeypatch):
    monkeypatch.setattr(loop_bench, "POWER_GROUPS", {"ring": ("xring",)})
    with pytest.raises(SystemExit, match="xbuf0.*no power group"):
        loop_bench.grouped_top(TOP)
    monkeypatch.setattr(loop_bench, "POWER_GROUPS", {"ring": ("xring",), "buffers": ("xbuf0", "xbuf90")})
    with pytest.raises(SystemExit, match="xbuf90"):
        loop_bench.grouped_top(TOP)


def test_grouped_top_of_the_project_holds_every_block():
    text = loop_bench.grouped_top((loop_bench.ROOT / "spice" / "ambraq_top.spice").read_text())
    assert sum(line.startswith("x") and " vdd_buffers " in line for line in text.splitlines()) == 8
    assert all(f"vp_{group} vdd vdd_{group} 0" in text for group in loop_bench.POWER_GROUPS)


def test_group_power_needs_every_group():
    printed = "".join(f"{group}_mw = 1\n" for group in loop_bench.POWER_GROUPS)
    assert loop_bench.group_power(printed)["window"] == 1.0
    with pytest.raises(SystemExit, match="no single bias_mw"):
        loop_bench.group_power(printed.replace("bias_mw", "bias"))


def test_power_bench_fails_without_either_part(monkeypatch, tmp_path):
    monkeypatch.setattr(loop_bench.subprocess, "run", lambda *args, **kwargs: Finished(1, ""))
    with pytest.raises(SystemExit, match="power run failed"):
        loop_bench.logic_power(tmp_path)
    monkeypatch.setattr(loop_bench.subprocess, "run", lambda *args, **kwargs: Finished(0, "cells = 12\n"))
    with pytest.raises(SystemExit, match="no single logic_mw"):
        loop_bench.logic_power(tmp_path)
    with pytest.raises(SystemExit, match="no single total_mw"):
        loop_bench.analog_power("supply_avg = 3.77e-3\n")
