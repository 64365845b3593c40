#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow on ihp-sg13g2, and the figures of the routed design."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ambraq.sdc"
DESIGN = "ambraq_logic"
PLATFORM = "ihp-sg13g2"

CORNER_LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"

# Switching activity for power: 0.1 on every data input, reset and ratio pins held, both clocks
# at 50 MHz (in lock the divided clock runs at the reference rate).
ACTIVITY = 0.1
CLOCK_PERIOD_NS = 20.0
HELD_INPUTS = "presetn ratio_pin[*]"


class FlowError(Exception):
    pass


# Report parsing

def last_count(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} in the report")
    return int(found[-1])


def route_drc_count(report, log):
    """Detailed-route DRC violations: the entries of the DRC report, which must agree with the
    router's last count in its log."""
    entries = len(re.findall(r"^\s*violation type:", report, re.M))
    if entries == 0 and report.strip():
        raise FlowError("the DRC report holds text but no violation entry")
    final = last_count(r"Number of violations = (\d+)\.", log, "count of routing violations")
    if final != entries:
        raise FlowError(f"the router's log counts {final} violations and its DRC report {entries}")
    return entries


def antenna_count(log):
    """Antenna nets and pins of the last check_antennas in the detailed-route log."""
    nets = last_count(r"Found (\d+) net violations\.", log, "antenna net count")
    pins = last_count(r"Found (\d+) pin violations\.", log, "antenna pin count")
    return nets + pins


def unrouted_count(text):
    signal = last_count(r"^signal_nets = (\d+)$", text, "signal net count")
    if signal == 0:
        raise FlowError("no signal net in the routed design")
    return last_count(r"^unrouted_nets = (\d+)$", text, "unrouted net count")


def design_area(text):
    found = re.findall(r"^Design area ([0-9.]+) um\^2", text, re.M)
    if not found:
        raise FlowError("no design area in the report")
    return float(found[-1])


def worst_slack(text, kind):
    """Worst slack in ns from OpenSTA's report_worst_slack, kind max (setup) or min (hold)."""
    found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one worst {kind} slack, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise FlowError(f"unreadable worst {kind} slack '{found[0]}'") from None


def derate_percent(sdc):
    """The derate as read back through write_sdc: the least of 1 - early and late - 1 over cell
    and net delays, in percent. Both kinds and both sides must be present."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:-1] if word.startswith("-")}
        try:
            value = float(words[-1])
        except ValueError:
            raise FlowError(f"unreadable derate line '{line}'") from None
        if "-clock" in flags or "-data" in flags:
            raise FlowError(f"derate of the clock or data paths alone: '{line}'")
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if not kinds:
            if "-cell_check" in flags:
                continue
            kinds = ["cell_delay", "net_delay"]
        for side in sides:
            for kind in kinds:
                factors[side, kind] = value
    margins = []
    for kind in ("cell_delay", "net_delay"):
        if ("early", kind) not in factors or ("late", kind) not in factors:
            raise FlowError(f"no early and late derate on {kind.replace('_', ' ')}s")
        margins += [1 - factors["early", kind], factors["late", kind] - 1]
    return 100 * min(margins)


def check_annotation(text):
    """Every driver left without parasitics must drive nothing (a dangling input or a dummy
    clock load)."""
    match = re.search(r"^Found (\d+) unannotated drivers\.$", text, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", text, re.M)
    if not match or not partial:
        raise FlowError("no parasitic annotation report")
    if int(partial[1]) != 0:
        raise FlowError(f"{partial[1]} drivers are partly without parasitics")
    listed = text[match.end():partial.start()].split()
    if len(listed) != int(match[1]):
        raise FlowError(f"{match[1]} unannotated drivers reported, {len(listed)} listed")
    floating = set(re.findall(r"^floating (\S+)$", text, re.M))
    loaded = [name for name in listed if name not in floating]
    if loaded:
        raise FlowError(f"no parasitics on {len(loaded)} loaded nets, such as {loaded[0]}")


def cell_count(text):
    return last_count(r"^cells = (\d+)$", text, "cell count")


def total_power_mw(text):
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", text, re.M)
    if len(found) != 1:
        raise FlowError("no single total line in the power report")
    try:
        total = float(found[0][3])
    except ValueError:
        raise FlowError(f"unreadable total power '{found[0][3]}'") from None
    if total <= 0:
        raise FlowError("total power is not positive")
    return total * 1e3


# Tools

def run(command, log):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return Path(log).read_text(errors="replace")


def folders(out):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: out / name / tail for name in ("results", "reports", "logs")}


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    return Path(home)


def flow_make(out, target, settings=()):
    """The stock flow up to target, in OUT. Its folders there are emptied first, so no step
    of an earlier run is taken as done."""
    home = flow_home()
    cores = os.environ.get("NUM_CORES", "1")
    out.mkdir(parents=True, exist_ok=True)
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / name, ignore_errors=True)
    run(["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}", f"NUM_CORES={cores}", *settings, target],
        out / f"make_{target}.log")


def library(name):
    path = flow_home() / "platforms" / PLATFORM / "lib" / name
    if not path.is_file():
        raise FlowError(f"no Liberty {path}")
    return path


def sta(out, name, script):
    path = out / f"{name}.tcl"
    path.write_text(script)
    return run(["sta", "-no_init", "-no_splash", "-exit", str(path)], out / f"{name}.log")


def design_loading(lib, netlist, spef=None, design=DESIGN):
    lines = [f"read_liberty {lib}", f"read_verilog {netlist}", f"link_design {design}"]
    return lines, ([f"read_spef {spef}"] if spef else [])


FLOATING = """\
foreach pin [get_pins -hierarchical -filter "direction == output"] {
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "" || $net eq "NULL"} { puts "floating [get_full_name $pin]" }
}
foreach net [get_nets *] {
  set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
  incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if {$loads > 0} continue
  foreach driver [concat [get_pins -quiet -of_objects $net -filter "direction == output"] \\
                    [get_ports -quiet -of_objects $net -filter "direction == input"]] {
    puts "floating [get_full_name $driver]"
  }
}"""


def corner_timing(out, corner, results):
    readback = out / f"timing_{corner}.sdc"
    loading, parasitics = design_loading(library(CORNER_LIBS[corner]), results / "6_final.v",
                                         results / "6_final.spef")
    script = "\n".join(loading + [f"read_sdc {SDC}"] + parasitics + [
        "set_propagated_clock [all_clocks]",
        f"write_sdc -no_timestamp {readback}",
        "report_parasitic_annotation -report_unannotated",
        FLOATING,
        "check_setup -verbose",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "report_checks -path_delay max -format full_clock_expanded -digits 3",
        "report_checks -path_delay min -format full_clock_expanded -digits 3",
        'puts "cells = [llength [get_cells *]]"',
    ]) + "\n"
    text = sta(out, f"timing_{corner}", script)
    check_annotation(text)
    if not readback.is_file():
        raise FlowError(f"OpenSTA wrote no read-back SDC at {corner}")
    return {"setup": worst_slack(text, "max"), "hold": worst_slack(text, "min"),
            "derate": derate_percent(readback.read_text()), "cells": cell_count(text)}


def power_commands(propagated):
    return [
        f"create_clock -name ref -period {CLOCK_PERIOD_NS} [get_ports refclk]",
        f"create_clock -name div -period {CLOCK_PERIOD_NS} [get_ports div]",
    ] + (["set_propagated_clock [all_clocks]"] if propagated else []) + [
        f"set_power_activity -input -activity {ACTIVITY} -duty 0.5",
        f"set_power_activity -input_ports [get_ports {{{HELD_INPUTS}}}] -activity 0 -duty 1",
        "report_power -digits 6",
    ]


def typical_power(out, name, netlist, spef=None, design=DESIGN):
    """Power of a netlist in OpenSTA at the typical Liberty, with the routed parasitics if given."""
    loading, parasitics = design_loading(library(TYPICAL_LIB), netlist, spef, design)
    script = "\n".join(loading + parasitics + power_commands(spef is not None)) + "\n"
    return total_power_mw(sta(out, name, script))


def placed_power(out, odb):
    """Power of the placed design with its clock tree, wires estimated from placement."""
    platform = flow_home() / "platforms" / PLATFORM
    script = "\n".join([f"read_db {odb}", f"read_liberty {library(TYPICAL_LIB)}",
                        f"source {platform / 'setRC.tcl'}", "estimate_parasitics -placement"]
                       + power_commands(True)) + "\n"
    path = out / "power_placed.tcl"
    path.write_text(script)
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
               out / "power_placed.log")
    return total_power_mw(text)


ROUTE_CHECK = """\
read_db {odb}
report_design_area
set signal 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net isSpecial] || [$net getSigType] in {{POWER GROUND}}}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  incr signal
  if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "signal_nets = $signal"
puts "unrouted_nets = $unrouted"
"""


def route_check(out, results):
    path = out / "route_check.tcl"
    path.write_text(ROUTE_CHECK.format(odb=results / "6_final.odb"))
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
               out / "route_check.log")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(drc, antennas, unrouted, corners, area, power):
    """Name and text of each printed figure. Slack is the worst over the corners, and so is the
    derate, which must hold at each."""
    if not corners:
        raise FlowError("no corner timed")
    if len({timing["cells"] for timing in corners.values()}) != 1:
        raise FlowError("the corners read different netlists")
    lines = [("drc_violations", f"{drc}"), ("antenna_violations", f"{antennas}"),
             ("unrouted_nets", f"{unrouted}"), ("violations", f"{drc + antennas + unrouted}")]
    for corner, timing in corners.items():
        lines += [(f"setup_slack_{corner}_ns", f"{timing['setup']:.4f}"),
                  (f"hold_slack_{corner}_ns", f"{timing['hold']:.4f}")]
    lines += [("setup_slack_ns", f"{min(timing['setup'] for timing in corners.values()):.4f}"),
              ("hold_slack_ns", f"{min(timing['hold'] for timing in corners.values()):.4f}"),
              ("derate_pct", f"{min(timing['derate'] for timing in corners.values()):.2f}"),
              ("cells", f"{next(iter(corners.values()))['cells']}"),
              ("area_um2", f"{area:.1f}"),
              ("power_mw", f"{power:.4f}")]
    return lines


def report(out):
    where = folders(out)
    route_log = read(where["logs"] / "5_2_route.log")
    drc = route_drc_count(read(where["reports"] / "5_route_drc.rpt"), route_log)
    antennas = antenna_count(route_log)
    checked = route_check(out, where["results"])
    corners = {corner: corner_timing(out, corner, where["results"]) for corner in CORNER_LIBS}
    power = typical_power(out, "power_routed", where["results"] / "6_final.v", where["results"] / "6_final.spef")
    for name, value in figures(drc, antennas, unrouted_count(checked), corners, design_area(checked), power):
        print(f"{name} = {value}")


def main(argv):
    if len(argv) == 1 and argv[0] not in ("report", "power"):
        mode, out = "flow", argv[0]
    elif len(argv) == 2 and argv[0] in ("report", "power"):
        mode, out = argv
    else:
        sys.exit("usage: flow.py OUT (whole flow) | flow.py report OUT (figures of a finished run)"
                 " | flow.py power OUT (to the clock tree, logic_mw)")
    out = Path(out).resolve()
    try:
        if mode == "power":
            # the same design as the full flow, without its intermediate timing reports
            flow_make(out, "cts", ["SKIP_REPORT_METRICS=1"])
            print(f"logic_mw = {placed_power(out, folders(out)['results'] / '4_cts.odb'):.4f}")
            return
        if mode == "flow":
            flow_make(out, "finish")
        report(out)
    except FlowError as error:
        sys.exit(f"flow: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
