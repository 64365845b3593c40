#!/usr/bin/env python3
"""Closed-loop and power benches: the corner's preset codes into benches/BENCH.sp, and the first reference
edge placed a set time after a divider edge, found by a short run with the charge pump off."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIRST_EDGE_AFTER = 30e-9
PRE_RUN = ".control\nset num_threads=1\nsave v(div) v(ph0)\ntran 10p 60n\nwrdata start.dat v(div) v(ph0)\n.endc"


def preset(bench, corner, ratio):
    table = tomllib.loads((ROOT / "benches" / "loop_presets.toml").read_text())
    key = f"{corner}-{ratio}"
    if key not in table.get(bench, {}):
        sys.exit(f"loop_bench: no {bench} preset for corner {corner} at ratio {ratio} in benches/loop_presets.toml")
    return dict(table[bench][key])


def deck(bench, values, control=None):
    """The bench's deck with the project's includes made absolute and the preset appended as .param lines."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    if control is not None:
        text, count = re.subn(r"(?ms)^\.control\b.*?^\.endc\b", control, text)
        if count != 1:
            sys.exit(f"loop_bench: benches/{bench}.sp needs exactly one .control block")
    lines = text.split("\n")[1:]
    body = "\n".join(re.sub(r"^\.include\s+(\S+)", lambda m: f".include {(ROOT / 'benches' / m[1]).resolve()}", line)
                     for line in lines if line.strip().lower() != ".end")
    params = "\n".join(f".param {name}={value}" for name, value in values.items())
    return (f"* {bench} at {os.environ['SIGNOFF_CORNER']}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n{params}\n.end\n")


def simulate(folder, name, text):
    run = folder / f"{name}.sp"
    run.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    errors = [line for line in output.split("\n") if re.match(r"\s*(Error|ERROR)\b|.*(aborted|Timestep too small)", line)]
    if done.returncode or errors:
        sys.exit(f"loop_bench: ngspice failed ({done.returncode}): {errors[:3]}; see {log}")
    return output


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    if bench not in ("loop", "power"):
        sys.exit("usage: loop_bench.py loop|power")
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_RATIO", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            sys.exit(f"loop_bench: {name} is not set; run it through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    ratio = int(float(os.environ["SIGNOFF_RATIO"]))
    values = preset(bench, os.environ["SIGNOFF_CORNER"], ratio) | {"ratio": ratio}
    start = float(values.pop("start_ps")) * 1e-12

    # divider edges with the reference silent and the cp off
    simulate(folder, f"{bench}_start", deck(bench, values | {"tref": "1u", "tcp": "1u"}, PRE_RUN))
    time, found = measure.read_wrdata(folder / "start.dat", ("div", "ph0"))
    edges = measure.rising_edges(time, found["div"])
    edges = edges[edges > FIRST_EDGE_AFTER]
    if edges.size == 0:
        sys.exit(f"loop_bench: no divider edge after {FIRST_EDGE_AFTER * 1e9:g} ns in the start run")
    phase = measure.rising_edges(time, found["ph0"])
    phase = phase[phase > FIRST_EDGE_AFTER]
    if phase.size < 2:
        sys.exit(f"loop_bench: fewer than two ph0 edges after {FIRST_EDGE_AFTER * 1e9:g} ns in the start run")
    print(f"preset_mhz = {(phase.size - 1) / (phase[-1] - phase[0]) * 1e-6:.4f}")

    # The first reference edge clears the PFD; the cp comes on 2 ns later.
    first = edges[0] + start
    values |= {"tref": f"{first * 1e9:.4f}n", "tcp": f"{(first + 2e-9) * 1e9:.4f}n"}
    output = simulate(folder, f"{bench}_run", deck(bench, values))
    for line in output.split("\n"):
        if match := re.match(r"^(total_mw)\s*=\s*(\S+)", line.strip()):
            print(f"{match[1]} = {match[2]}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"loop_bench: {error}")
