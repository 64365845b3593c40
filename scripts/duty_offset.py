#!/usr/bin/env python3
"""Threshold spread of many duty_det cells in one deck under the kit's mismatch models.

Every cell in the deck draws its own mismatch, so one run gives as many thresholds as cells. With
--keep, only the named devices keep their mismatch and every other device gets mm_ok=0, which is
how we find the devices that set the offset. The corner sections are the kit's *_mismatch ones
with the supply and temperature of signoff/ambraq.limits.toml; no row reads these figures.
"""

import argparse
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = MODELS.parent / ".spiceinit"

# process section, resistor and capacitor section, vdd, temperature
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 1.14, 125),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", 1.26, -40),
}
SEARCH_RANGE = (0.44, 0.56)
TAPS = {"mid": 0.5, "hi": 0.515, "lo": 0.485}


def cell_lines(netlist, keep=None):
    """The subcircuit of an xschem netlist, with mm_ok=0 on every instance not named in keep."""
    lines = []
    for line in netlist.splitlines():
        text = line.strip()
        if text.startswith("**.subckt"):
            lines.append(text[2:])
        elif text.startswith("**.ends"):
            lines.append(".ends")
        elif not text or text.startswith("*") or text == ".end":
            continue
        else:
            name = re.match(r"^[Xx](\S+)", text)
            if name and keep is not None and name.group(1).upper() not in keep:
                text += " mm_ok=0"
            lines.append(text)
    if not lines or not lines[0].startswith(".subckt") or lines[-1] != ".ends":
        raise ValueError("no .subckt block in the netlist")
    return lines


def deck(cell, count, corner, seed, edges, halvings, mismatch=True, select="mid"):
    process, resistors, capacitors, vdd, temperature = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f"* duty_det thresholds, {count} cells at {corner}, seed {seed}",
        f".lib {MODELS}/cornerMOSlv.lib {process}{suffix}",
        f".lib {MODELS}/cornerRES.lib {resistors}{suffix}",
        f".lib {MODELS}/cornerCAP.lib {capacitors}{suffix}",
        f".option seed={seed} reltol=1e-3",
        f".temp {temperature}",
        f".param vdd={vdd}",
        *cell,
        "vsup vdd 0 {vdd}",
        "vclk clks 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)",
        "vhi hi 0 {vdd}",
    ]
    sel_hi = "hi" if select == "hi" else "0"
    sel_lo = "hi" if select == "lo" else "0"
    for index in range(count):
        lines += [
            f"rclk{index} clks clk{index} 500",
            f"vl{index} l{index} 0 {{0.5*vdd}}",
            f"rl{index} l{index} in{index} 100",
            f"xd{index} in{index} clk{index} {sel_hi} {sel_lo} dh{index} vdd 0 duty_det",
        ]
    lines.append(".save " + " ".join(f"v(dh{index})" for index in range(count)))

    # Halvings as in the duty bench, read 2 ns after the chosen clock edge. The levels are
    # altered, not re-parsed, so every cell keeps its draw.
    stop = 4 + 20 * (edges - 1)
    low, high = SEARCH_RANGE
    lines += [
        ".control",
        "set num_threads=1",
        "option noinit",
        "option method=gear",
        f"let low = vector({count})*0 + {low}",
        f"let high = vector({count})*0 + {high}",
        f"let decide = vector({count})*0",
        "let level = low",
        "let volts = 0",
        "let bisect = 0",
        f"while bisect < {halvings}",
        "  let level = (low + high)/2",
    ]
    for index in range(count):
        lines += [f"  let volts = level[{index}]*{vdd}", f"  alter vl{index} dc = $&volts"]
    lines.append(f"  tran 5p {stop}n 0 20p")
    for index in range(count):
        lines.append(f"  let decide[{index}] = v(dh{index})[length(v(dh{index})) - 1] gt {vdd / 2}")
    lines += [
        "  let high = decide*level + (1 - decide)*high",
        "  let low = decide*low + (1 - decide)*level",
        "  let bisect = bisect + 1",
        "end",
        "let threshold = (low + high)/2",
        "echo $&threshold > thresholds.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(thresholds, vdd, halvings=10, tap=0.5):
    if len(thresholds) < 2:
        raise ValueError("fewer than two thresholds")
    low, high = SEARCH_RANGE
    step = (high - low) / 2**halvings
    if any(not low + step < value < high - step for value in thresholds):
        raise ValueError("a threshold at the end of the search range")
    millivolts = [(value - tap) * vdd * 1e3 for value in thresholds]
    return {
        "threshold_mean_pct": 100 * statistics.mean(thresholds),
        "threshold_sd_mv": statistics.pstdev(millivolts),
        "threshold_min_pct": 100 * min(thresholds),
        "threshold_max_pct": 100 * max(thresholds),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist/duty_det.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/sim/detector-offset"))
    parser.add_argument("--corner", default="ss", choices=sorted(CORNERS))
    parser.add_argument("--count", type=int, default=40)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--edges", type=int, default=1, help="read the decision after this clock edge")
    parser.add_argument("--halvings", type=int, default=10)
    parser.add_argument("--keep", help="devices that keep their mismatch, e.g. M21,M22")
    parser.add_argument("--nominal", action="store_true", help="no mismatch at all")
    parser.add_argument("--select", default="mid", choices=sorted(TAPS), help="tap: sel_hi, sel_lo or neither")
    arguments = parser.parse_args()
    if arguments.count < 2:
        parser.error("--count must be 2 or more (ngspice indexes no vector of one)")

    keep = None
    if arguments.keep:
        keep = {name.strip().upper() for name in arguments.keep.split(",") if name.strip()}
    cell = cell_lines(Path(arguments.netlist).read_text(), keep)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    (folder / "thresholds.txt").unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck(cell, arguments.count, arguments.corner, arguments.seed,
                                        arguments.edges, arguments.halvings, not arguments.nominal,
                                        arguments.select))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    output = folder / "thresholds.txt"
    if result.returncode or "Error" in result.stdout + result.stderr or not output.exists():
        sys.exit(f"duty_offset: ngspice failed, see {folder / 'run.log'}")
    thresholds = [float(value) for value in output.read_text().split()]
    if len(thresholds) != arguments.count:
        sys.exit(f"duty_offset: {len(thresholds)} thresholds for {arguments.count} cells")
    for name, value in figures(thresholds, CORNERS[arguments.corner][3], arguments.halvings,
                                     TAPS[arguments.select]).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
