#!/usr/bin/env python3
"""Closed-loop and power benches: the corner's preset codes into the decks, and each first reference
edge placed a set time after a divider edge, found by a short run with the charge pump off.

loop   the top's start run on transistors, then the settling run with the oscillator and dividers
       behavioural, fitted at the corner to the top's own free-running frequency, its divider edge and
       the ring in the preset band (loop.dat)
full   the whole top on transistors for 2 us (loop.dat), a make target
power  the whole top in lock at 600 MHz, plus the logic's power from flow/flow.py
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_blocks  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIRST_EDGE_AFTER = 30e-9
REFERENCE_PERIOD = 20e-9
FIT_PERIODS = 24
BEHAVIOURAL_EDGE = 30e-12  # ph0's 0-100% edge in spice/behavioural.spice


def control(vectors, stop, data, step=20e-12):
    return (f".control\nset num_threads=1\nsave {vectors}\ntran {step * 1e12:g}p {stop * 1e9:.4f}n\n"
            f"wrdata {data} {vectors}\nrusage totaltime\n.endc")


def preset(bench, corner, ratio):
    table = tomllib.loads((ROOT / "benches" / "loop_presets.toml").read_text())
    key = f"{corner}-{ratio}"
    if key not in table.get(bench, {}):
        sys.exit(f"loop_bench: no {bench} preset for corner {corner} at ratio {ratio} in benches/loop_presets.toml")
    return dict(table[bench][key])


def deck(name, values, control_block=None):
    """benches/NAME.sp with its includes made absolute, the preset appended as .param lines and,
    where given, its control block replaced."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    if control_block is not None:
        text, count = re.subn(r"(?ms)^\.control\b.*?^\.endc\b", control_block, text)
        if count != 1:
            sys.exit(f"loop_bench: benches/{name}.sp needs exactly one .control block")
    lines = text.split("\n")[1:]
    body = "\n".join(re.sub(r"^\.include\s+(\S+)", lambda m: f".include {(ROOT / 'benches' / m[1]).resolve()}", line)
                     for line in lines if line.strip().lower() != ".end")
    params = "\n".join(f".param {key}={value}" for key, value in values.items())
    return (f"* {name} at {os.environ['SIGNOFF_CORNER']}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n{params}\n.end\n")


def simulate(folder, name, text):
    try:
        return model_blocks.simulate(folder, name, text)[0]
    except measure.MeasureError as error:
        sys.exit(f"loop_bench: {error}")


def start_run(folder, name, values, clock):
    """First divider edge after FIRST_EDGE_AFTER and the free-running frequency of the clock, from
    60 ns with the reference silent and the cp off. The power run's start takes the same grouped
    top as the power run, so that both are the same deck up to that edge."""
    start_values = values | {"tref": "1u", "tcp": "1u"}
    start_control = control(f"v(div) v({clock})", 60e-9, "start.dat")
    text = (power_deck(folder, start_values, start_control) if name == "power"
            else deck(name, start_values, start_control))
    simulate(folder, f"{name}_start", text)
    time, found = measure.read_wrdata(folder / "start.dat", ("div", clock))
    edges = measure.rising_edges(time, found["div"])
    edges = edges[edges > FIRST_EDGE_AFTER]
    if edges.size == 0:
        sys.exit(f"loop_bench: no divider edge after {FIRST_EDGE_AFTER * 1e9:g} ns in the {name} start run")
    phase = measure.rising_edges(time, found[clock])
    phase = phase[phase > FIRST_EDGE_AFTER]
    if phase.size < 2:
        sys.exit(f"loop_bench: fewer than two {clock} edges after {FIRST_EDGE_AFTER * 1e9:g} ns in the {name} start run")
    return edges[0], (phase.size - 1) / (phase[-1] - phase[0])


def reference_at(first):
    """The first reference edge clears the PFD, and the cp comes on 2 ns later."""
    return {"tref": f"{first * 1e9:.4f}n", "tcp": f"{(first + 2e-9) * 1e9:.4f}n"}


def fit(folder, values, freq):
    """The ring alone in the preset band at vc0 - 20 mV and vc0 + 20 mV."""
    period = 1 / freq
    fit_values = {"band": values["band"], "vc0": values["vc0"], "period": f"{period * 1e9:.5f}n"}
    simulate(folder, "loop_fit", deck("loop_fit", fit_values,
                                      control("v(s1p) v(s1n) v(vcsrc) i(vctl)", FIT_PERIODS * period, "fit.dat", 10e-12)))
    time, found = measure.read_wrdata(folder / "fit.dat", ("s1p", "s1n", "vcsrc", "vctl"))
    # The step starts at 12 periods and is ramped over two, as in benches/loop_fit.sp.
    return measure.oscillator_fit(time, found["s1p"] - found["s1n"], found["vcsrc"], found["vctl"],
                                  level_a_end=12 * period, level_b_start=16 * period)


# The top's blocks by power group of the plan's budget table; each group runs off its own supply
# net through a 0 V source in the power run, so that the run reads the group's current.
POWER_GROUPS = {
    "ring": ("xring",),
    "buffers": ("xbuf0", "xbuf90", "xbuf180", "xbuf270", "xbufdiv", "xdummy2", "xdummy4", "xdummy4b"),
    "bias": ("xbias",),
    "dividers": ("xdiv2", "xdiv456"),
    "pfd_cp": ("xpfd", "xcp"),
    "window": ("xwindow",),
    "detectors": ("xduty0", "xduty1", "xduty2", "xduty3"),
}


def grouped_top(text):
    """The analog top with each instance's vdd pin on the supply net of its power group, and a 0 V
    source from vdd to each group's net. An instance on vdd outside every group, or a group member
    missing from the top, stops the run."""
    member = {name: group for group, names in POWER_GROUPS.items() for name in names}
    found, out = set(), []
    for line in measure.join_continuations(text):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "vdd" in fields[1:-1]:
            group = member.get(fields[0].lower())
            if group is None:
                sys.exit(f"loop_bench: {fields[0]} in spice/ambraq_top.spice is on vdd but in no power group")
            found.add(fields[0].lower())
            line = " ".join([fields[0]] + [f"vdd_{group}" if node == "vdd" else node for node in fields[1:-1]]
                            + [fields[-1]])
        if fields and fields[0].lower() == ".ends":
            out += [f"vp_{group} vdd vdd_{group} 0" for group in POWER_GROUPS]
        out.append(line)
    missing = sorted(set(member) - found)
    if missing:
        sys.exit(f"loop_bench: power group members not found on vdd in the top: {', '.join(missing)}")
    return "\n".join(out) + "\n"


def power_deck(folder, values, control_block=None):
    """benches/power.sp on the grouped top, written to the run folder."""
    top = ROOT / "spice" / "ambraq_top.spice"
    grouped = Path(folder) / "ambraq_top_groups.spice"
    grouped.write_text("* spice/ambraq_top.spice with a supply net for each power group (written by "
                       "scripts/loop_bench.py)\n" + grouped_top(top.read_text()))
    text = deck("power", values, control_block)
    include = f".include {top.resolve()}"
    if text.count(include) != 1:
        sys.exit("loop_bench: benches/power.sp must include spice/ambraq_top.spice once")
    return text.replace(include, f".include {grouped.resolve()}")


def group_power(output):
    """{group: mW} from the power run's printed group_mw lines, one for every group."""
    powers = {}
    for group in POWER_GROUPS:
        found = re.findall(rf"^{group}_mw\s*=\s*(\S+)", output, re.M)
        if len(found) != 1:
            sys.exit(f"loop_bench: the power run printed no single {group}_mw")
        powers[group] = float(found[0])
    return powers


def logic_power(folder):
    """The logic's power at typical from the flow's placed design with its clock tree, which the
    transistor top does not hold."""
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "power", str(folder / "logic")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"loop_bench: the logic's power run failed: {result.stderr.strip()[-400:]}")
    found = re.findall(r"^logic_mw = (\S+)$", result.stdout, re.M)
    if len(found) != 1:
        sys.exit("loop_bench: the logic's power run printed no single logic_mw")
    return float(found[0])


def analog_power(output):
    found = re.findall(r"^total_mw\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        sys.exit("loop_bench: the power run printed no single total_mw")
    return float(found[0])


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    if bench not in ("loop", "full", "power"):
        sys.exit("usage: loop_bench.py loop|full|power")
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_RATIO", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            sys.exit(f"loop_bench: {name} is not set; run it through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    ratio = int(float(os.environ["SIGNOFF_RATIO"]))
    values = preset("power" if bench == "power" else "loop", os.environ["SIGNOFF_CORNER"], ratio) | {"ratio": ratio}
    start = float(values.pop("start_ps")) * 1e-12

    top = "power" if bench == "power" else "loop"
    logic_mw = logic_power(folder) if bench == "power" else None
    edge, freq = start_run(folder, top, values, "ph0")
    print(f"preset_mhz = {freq * 1e-6:.4f}")

    if bench == "power":
        output = simulate(folder, "power_run", power_deck(folder, values | reference_at(edge + start)))
        analog_mw = analog_power(output)
        groups = group_power(output)
        for group, value in groups.items():
            print(f"{group}_mw = {value:.4f}")
        other_mw = analog_mw - sum(groups.values())
        # a residue under the printed digits reads 0.0000, not -0.0000
        print(f"other_mw = {other_mw if abs(other_mw) >= 5e-5 else 0.0:.4f}")
        print(f"analog_mw = {analog_mw:.4f}")
        print(f"logic_mw = {logic_mw:.4f}")
        print(f"total_mw = {analog_mw + logic_mw:.4f}")
        return

    if bench == "full":
        simulate(folder, "full_run", deck(top, values | reference_at(edge + start)))
        return

    # the divider's delay after ph0 and its edge, from the same record, for the settling run
    time, found = measure.read_wrdata(folder / "start.dat", ("div", "ph0"))
    delay, rise = measure.divider_edge(time, found["div"], found["ph0"], FIRST_EDGE_AFTER)
    print(f"div_delay_ps = {delay * 1e12:.2f}")
    print(f"div_rise_ps = {rise * 1e12:.2f}")
    dedge = rise / 0.8
    ddelay = max(delay + 0.5 * BEHAVIOURAL_EDGE - 0.5 * dedge, 1e-12)

    # settling run, oscillator fitted at the corner
    ring = fit(folder, values, freq)
    print(f"fit_kvco_mhz_per_v = {ring['kvco'] * 1e-6:.4f}")
    print(f"fit_cvctrl_ff = {ring['cvctrl'] * 1e15:.2f}")
    oscillator = values | {"f0": f"{freq:.6e}", "kvco": f"{ring['kvco']:.6e}", "cvctrl": f"{ring['cvctrl']:.4e}",
                           "ddelay": f"{ddelay:.4e}", "dedge": f"{dedge:.4e}"}
    edge, _ = start_run(folder, "loop_settle", oscillator, "ph0")
    simulate(folder, "settle_run", deck("loop_settle", oscillator | reference_at(edge + start)))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"loop_bench: {error}")
