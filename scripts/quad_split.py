#!/usr/bin/env python3
"""Quadrature error of every mismatch sample of the quad bench, split by device group.

How the draws are held. signoff writes sample N as one deck (run.sp) that loads the kit's
*_mismatch model sections and sets `.option seed=N`, with the cells in cells.spice beside it. Each
kit device is a subcircuit whose inner PSP, r3_cmc or capacitor instance draws its mismatch from
agauss() and gauss() on one random stream, in netlist order, as the deck is read: w, l, delvto
and factuo of each MOS, nsmm_rsh, nsmm_w and nsmm_l of each rppd and rhigh, and the area scale of
each cap_cmim. mm_ok=0 on one device skips its calls, so every device after it draws other
numbers. We therefore run each sample's own deck unchanged up to its .control block, so the stream
and every draw are those of the signoff run, and `alter` the instance parameters of one group
before `run` to what mm_ok=0 gives: the netlist's w and l, delvto 0, factuo 1, scale 1 and nsmm 1.
The kit draws nsmm as 1 plus a unit normal, so 1 removes exactly the random part (r3_cmc reads
nsmm in standard deviations, and the kit's mismatch sections shift every resistor alike by one).
Altered this way, devices gave the same currents and capacitances to ten digits as devices placed
with mm_ok=0, in a test deck at ss. Every run prints three bench devices that are never altered
(the vctrl resistor and the first and last PHY loads, the last drawn of all), and the script
fails unless every run of a sample prints the same values. The other devices of the bench keep
their draws in every run.

A ring group and a buffer group are altered in the same run. The ring groups move the ring's
crossings, read at the ring nodes, and the buffer groups move each buffer's delay, read as the
output pairs less the ring pairs. A buffer group reaches the ring only through its gate
capacitance, and a ring group the buffers only through the slope of their input, so the cross
terms are small (--separate runs every group alone to show them). Each phase buffer's DC input
offset comes from DC sweeps of the same deck with the four phase buffers moved off the ring onto
their own differential inputs at the ring's crossing level.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import quad_measure

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 20
PAIRS = ("0_90", "90_180", "180_270", "270_0")

RING_GROUPS = ("pair", "loads", "tail", "varactors and bank", "tracking unit", "bias")
BUFFER_GROUPS = ("input pair and tail", "NMOS mirror", "PMOS loads and mirrors", "inverters", "trim")

# one ring group and one buffer group a run
PAIRED_RUNS = (
    ("pair", "input pair and tail"),
    ("loads", "NMOS mirror"),
    ("tail", "PMOS loads and mirrors"),
    ("varactors and bank", "inverters"),
    ("tracking unit", "trim"),
    ("bias", None),
)

BUFFER_DEVICES = {
    "input pair and tail": ("xm0", "xm1", "xm2"),
    "NMOS mirror": ("xm7", "xm8"),
    "PMOS loads and mirrors": ("xm3", "xm4", "xm5", "xm6"),
    "inverters": ("xm9", "xm10", "xm11", "xm12"),
    "trim": ("xm20", "xm21", "xm22", "xm23", "xm24", "xm30", "xm31", "xm32", "xm33", "xm34",
             "xm40", "xm41", "xm42", "xm43"),
}

# phase buffer, ring stage that drives it
PHASE_BUFFERS = {"xbuf0": ("ph0", "1"), "xbuf90": ("ph90", "3"), "xbuf180": ("ph180", "1"),
                 "xbuf270": ("ph270", "3")}

TRACKING_NETS = {"tp", "tn", "tg", "trackb", "trackd", "rampn", "rampp", "pb", "nb", "fastb"}
BANK_NETS = re.compile(r"^b[0-3][np]$")
SENTINELS = ("@n.xrctl.nr1[nsmm_rsh]", "@c.xc0.c1[scale]", "@c.xcd4n.c1[scale]")

OFFSET_RANGE = 0.15
OFFSET_STEP = 1e-3
FINE_RANGE = 1.5e-3
FINE_STEP = 1e-5
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh")
NGSPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                           r"no such command|unable to open|undefined parameter|no such vector", re.I | re.M)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SplitError(Exception):
    pass


# Netlists

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise SplitError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


class Device:
    def __init__(self, name, nets, model, parameters):
        self.name = name
        self.nets = nets
        self.model = model
        self.parameters = parameters

    def alter_lines(self, path):
        """ngspice lines that set this device, instance path `path`, to its value without mismatch."""
        if self.model in MOS_MODELS:
            inner = f"@n.{path}.n{self.model}"
            return [f"alter {inner}[w]={self.parameters['w']:.6g}", f"alter {inner}[l]={self.parameters['l']:.6g}",
                    f"alter {inner}[delvto]=0", f"alter {inner}[factuo]=1"]
        if self.model in RESISTOR_MODELS:
            return [f"alter @n.{path}.nr1[{name}]=1" for name in ("nsmm_rsh", "nsmm_w", "nsmm_l")]
        if self.model == "cap_cmim":
            return [f"alter @c.{path}.c1[scale]=1"]
        raise SplitError(f"{path}: no rule for model {self.model}")


def read_cells(text):
    """{cell: [Device]} of the kit devices in each .subckt of a cells.spice."""
    cells = {}
    current = None
    for line in measure.join_continuations(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value
            model = positional[-1]
            if model in MOS_MODELS:
                for key in ("w", "l"):
                    if key not in parameters:
                        raise SplitError(f"{current} {words[0]}: no {key}")
                    parameters[key] = spice_number(parameters[key])
            cells[current].append(Device(keyword, positional[:-1], model, parameters))
    return cells


def top_instances(deck_text):
    """{instance: cell} of the X lines outside any .subckt of a deck."""
    instances = {}
    depth = 0
    for line in measure.join_continuations(deck_text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            instances[keyword] = positional[-1]
    return instances


# Device groups

def ring_group(device):
    """Group of a device of the extracted ring, from the nets it touches."""
    local = {net.split("_", 1)[1] for net in device.nets if re.match(r"^x\d+_", net)}
    if device.model == "rppd":
        if "vdd" in device.nets and any(re.fullmatch(r"s[1-4][pn]", net) for net in device.nets):
            return "loads"
    elif device.model == "rhigh":
        if local & {"vgp", "vgn"}:
            return "varactors and bank"
    elif local & TRACKING_NETS or {"track", "fast"} & set(device.nets):
        return "tracking unit"
    elif device.model in MOS_MODELS and "tail" in local:
        return "tail" if device.nets[1] == "vbn" else "pair"
    elif local & {"vgp", "vgn"} or "vctrl" in device.nets:
        return "varactors and bank"
    elif any(BANK_NETS.match(net) for net in local) or any(net.startswith("band") for net in device.nets):
        return "varactors and bank"
    raise SplitError(f"ring device {device.name} ({device.model} on {' '.join(device.nets)}) fits no group")


def buffer_group(device):
    for group, names in BUFFER_DEVICES.items():
        if device.name in names:
            return group
    raise SplitError(f"cml2cmos device {device.name} fits no group")


def groups_of(cells, instances):
    """{group: [alter lines]} over every instance of the ring, the bias and the buffers."""
    for cell in ("ring", "bias", "cml2cmos"):
        if cell not in cells:
            raise SplitError(f"cells.spice holds no {cell}")
        if cell not in instances.values():
            raise SplitError(f"the deck places no {cell}")
    groups = {group: [] for group in RING_GROUPS + BUFFER_GROUPS}
    for instance, cell in instances.items():
        if cell not in ("ring", "bias", "cml2cmos"):
            continue
        for device in cells[cell]:
            if cell == "ring":
                group = ring_group(device)
            elif cell == "bias":
                group = "bias"
            else:
                group = buffer_group(device)
            groups[group] += device.alter_lines(f"{instance}.{device.name}")
    for group, lines in groups.items():
        if not lines:
            raise SplitError(f"group {group} holds no device")
    return groups


# Decks

def control_block(deck_text):
    start = deck_text.find("\n.control\n")
    end = deck_text.find("\n.endc\n", start)
    if start < 0 or end < 0:
        raise SplitError("the deck has no .control block")
    return start, end


def altered_deck(deck_text, alter_lines):
    """The sample's deck with alter lines before its run and the sentinels printed after it."""
    start, end = control_block(deck_text)
    control = deck_text[start:end].split("\n")
    if control.count("run") != 1:
        raise SplitError("the deck's .control block has no single run line")
    where = control.index("run")
    control[where:where + 1] = alter_lines + ["run", "print " + " ".join(SENTINELS)]
    return deck_text[:start] + "\n".join(control) + deck_text[end:]


def offset_deck(deck_text, levels, shifts, span, step):
    """The sample's deck with each phase buffer on its own differential input and a DC sweep.

    Buffer k sees vdif + shifts[k] between its inp and inn, half either side of the crossing level
    of the stage that drives it, and vdif is swept over +-span.
    """
    lines = deck_text[:control_block(deck_text)[0]].split("\n")
    moved = set()
    for index, line in enumerate(lines):
        words = line.split()
        name = words[0].lower() if words else ""
        if name in PHASE_BUFFERS:
            stage = PHASE_BUFFERS[name][1]
            if sorted(word.lower() for word in words[1:3]) != [f"s{stage}n", f"s{stage}p"]:
                raise SplitError(f"{words[0]} is not on the nodes of stage {stage}")
            lines[index] = " ".join([words[0], f"{name}_inp", f"{name}_inn"] + words[3:])
            moved.add(name)
        elif name == ".tran":
            lines[index] = ""
    if moved != set(PHASE_BUFFERS):
        raise SplitError(f"phase buffers not found: {' '.join(sorted(set(PHASE_BUFFERS) - moved))}")

    lines += ["vdif dif 0 0"] + [f"vcm{stage} cm{stage} 0 {levels[stage]:.6f}" for stage in ("1", "3")]
    for name, (_, stage) in PHASE_BUFFERS.items():
        lines += [f"v{name}_shift {name}_dif dif {shifts[name]:.9f}",
                  f"e{name}_p {name}_inp cm{stage} {name}_dif 0 0.5",
                  f"e{name}_n {name}_inn cm{stage} {name}_dif 0 -0.5"]
    outputs = " ".join(f"v({phase})" for phase, _ in PHASE_BUFFERS.values())
    lines += [".control", "set num_threads=1", f"dc vdif {-span:.9f} {span:.9f} {step:.9f}",
              f"wrdata offset.dat {outputs}", "print " + " ".join(SENTINELS), ".endc", ".end", ""]
    return "\n".join(lines)


# Figures

def crossing_levels(time, waves):
    """Mean node voltage of stages 1 and 3 at their differential zero crossings, over the record,
    which the deck starts once the ring has settled."""
    levels = {}
    for stage in ("1", "3"):
        positive, negative = waves[f"s{stage}p"], waves[f"s{stage}n"]
        difference = positive - negative
        edges = np.concatenate([measure.rising_edges(time, difference, threshold=0.0),
                                measure.falling_edges(time, difference, threshold=0.0)])
        if edges.size < 2 * quad_measure.LEAST_CYCLES:
            raise SplitError(f"stage {stage} crosses {edges.size} times")
        levels[stage] = float(np.mean(np.interp(edges, time, 0.5 * (positive + negative))))
    return levels


def offsets(sweep, outputs, vdd):
    """Differential input (V) at which each output passes vdd/2, once and only once over the sweep."""
    found = {}
    for name, values in outputs.items():
        above = values >= 0.5 * vdd
        changes = np.nonzero(above[1:] != above[:-1])[0]
        if changes.size != 1:
            raise SplitError(f"{name} passes vdd/2 {changes.size} times over the sweep, not once")
        index = changes[0]
        x0, x1, y0, y1 = sweep[index], sweep[index + 1], values[index], values[index + 1]
        found[name] = float(x0 + (0.5 * vdd - y0) * (x1 - x0) / (y1 - y0))
    return found


def sweep_offsets(folder, vdd):
    try:
        return offsets(*read_offsets(folder / "offset.dat"), vdd)
    except SplitError as error:
        raise SplitError(f"{folder}: {error}") from None


def offset_job(folder, deck_text, cells_text, levels, vdd, environment, keep=False):
    """Input offset (V) of each phase buffer: a coarse sweep, then a fine one about each crossing."""
    zero = {name: 0.0 for name in PHASE_BUFFERS}
    deck = offset_deck(deck_text, levels, zero, OFFSET_RANGE, OFFSET_STEP)
    coarse_values, coarse_seconds = run_ngspice(folder / "coarse", deck, cells_text, environment, keep)
    coarse = sweep_offsets(folder / "coarse", vdd)

    shifts = {name: coarse[phase] for name, (phase, _) in PHASE_BUFFERS.items()}
    deck = offset_deck(deck_text, levels, shifts, FINE_RANGE, FINE_STEP)
    fine_values, fine_seconds = run_ngspice(folder / "fine", deck, cells_text, environment, keep)
    if fine_values != coarse_values:
        raise SplitError(f"{folder}: the two sweeps drew different numbers")
    fine = sweep_offsets(folder / "fine", vdd)
    found = {phase: fine[phase] + shifts[name] for name, (phase, _) in PHASE_BUFFERS.items()}
    return coarse_values, coarse_seconds + fine_seconds, found


def run_figures(folder, vdd):
    """Deviation from 90 degrees of each pair at the outputs and at the ring, of one transient run."""
    time, waves = measure.read_wrdata(folder / "quad.dat", quad_measure.PHASES + quad_measure.RING_NODES)
    _, output_pairs, _ = quad_measure.quadrature(time, waves, vdd)
    _, ring_pairs, _ = quad_measure.ring_quadrature(time, waves)
    output = np.array([output_pairs[pair] - 90.0 for pair in PAIRS])
    ring = np.array([ring_pairs[pair] - 90.0 for pair in PAIRS])
    return output, ring, time, waves


def shares(full, nominal, runs, plan):
    """Each group's part of the four pair errors of a sample, and its share of their sum of squares.

    full, nominal and runs[k] are (output, ring) deviations of the pairs in the sample, without
    mismatch and in run k. A ring group's part is the ring deviation that altering it removes, a
    buffer group's part the buffer deviation (output less ring) that it removes, and the part of
    "none" is the pattern without mismatch. A share is a part's projection on the output error, so
    the shares add up to 100% where the parts add up to the error.
    """
    output, ring = full
    total = float(output @ output)
    if total <= 0:
        raise SplitError("the sample has no quadrature error to split")
    parts = {"none": nominal[0]}
    for (run_output, run_ring), (ring_group, buffer_group) in zip(runs, plan):
        if ring_group:
            parts[ring_group] = ring - run_ring
        if buffer_group:
            parts[buffer_group] = (output - ring) - (run_output - run_ring)
    return parts, {group: 100.0 * float(part @ output) / total for group, part in parts.items()}


# Runs

def run_ngspice(folder, deck_text, cells_text, environment, keep=False):
    """Sentinel values and CPU seconds of one run. With keep, a finished run of the same deck and
    cells in the folder is read again and counts no CPU."""
    if keep and finished(folder, deck_text, cells_text):
        text, seconds = (folder / "run.log").read_text(errors="replace"), 0.0
    else:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck_text)
        (folder / "cells.spice").write_text(cells_text)
        with (folder / "run.log").open("w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
        text, seconds = (folder / "run.log").read_text(errors="replace"), usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        if code != 0:
            raise SplitError(f"ngspice failed in {folder}: exit code {code}")
    bad = NGSPICE_ERROR.search(text)
    if bad:
        raise SplitError(f"ngspice failed in {folder}: {bad[0].strip()}")
    values = {}
    for name in SENTINELS:
        match = re.search(re.escape(name) + r"\s*=\s*(\S+)", text)
        if not match:
            raise SplitError(f"{folder}: {name} not printed")
        values[name] = match[1]
    return values, seconds


def finished(folder, deck_text, cells_text):
    try:
        same = ((folder / "run.sp").read_text() == deck_text
                and (folder / "cells.spice").read_text() == cells_text)
        log = (folder / "run.log").read_text(errors="replace")
    except FileNotFoundError:
        return False
    return same and all(name in log for name in SENTINELS)


def signoff_sample(folder):
    """A run folder of the signoff run, which must hold its deck, cells and a log without errors."""
    for name in ("run.sp", "cells.spice", "run.log", "quad.dat"):
        if not (folder / name).is_file():
            raise SplitError(f"{folder / name}: not found")
    bad = NGSPICE_ERROR.search((folder / "run.log").read_text(errors="replace"))
    if bad:
        raise SplitError(f"{folder / 'run.log'}: {bad[0].strip()}")
    return folder


def sample_folders(run_folder, count):
    return [(number, signoff_sample(run_folder / "spec" / "quad" / f"ss_sample_{number}"))
            for number in range(1, count + 1)]


def parse_samples(text):
    chosen = set()
    for part in text.split(","):
        low, _, high = part.partition("-")
        chosen.update(range(int(low), int(high or low) + 1))
    return sorted(chosen)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("run", type=Path, help="folder of `signoff sim ... quad --corner ss --samples 20 --out`")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "quad-split")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--samples", default=f"1-{SAMPLES}", help="samples to split, as 1-20 or 3,16")
    parser.add_argument("--separate", action="store_true", help="one run for each group (11 a sample)")
    parser.add_argument("--keep", action="store_true", help="read finished runs of the same decks again")
    options = parser.parse_args(arguments)

    init = options.run.resolve() / "spice" / ".spiceinit"
    if not init.is_file():
        raise SplitError(f"{init}: not found")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init.parent), PDK="ihp-sg13g2")
    vdd = corner_supply(options.run)
    nominal = run_figures(signoff_sample(options.run / "spec" / "quad" / "ss"), vdd)[:2]
    numbers = parse_samples(options.samples)
    folders = [(number, folder) for number, folder in sample_folders(options.run, max(numbers)) if number in numbers]
    if options.separate:
        plan = [(group, None) for group in RING_GROUPS] + [(None, group) for group in BUFFER_GROUPS]
    else:
        plan = list(PAIRED_RUNS)

    samples = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for number, folder in folders:
            deck_text = (folder / "run.sp").read_text()
            cells_text = (folder / "cells.spice").read_text()
            groups = groups_of(read_cells(cells_text), top_instances(deck_text))
            output, ring, time, waves = run_figures(folder, vdd)
            base = options.out / f"sample_{number}"
            runs = [pool.submit(run_ngspice, base / f"run_{index}",
                                altered_deck(deck_text, groups.get(ring_group, []) + groups.get(buffer_group, [])),
                                cells_text, environment, options.keep)
                    for index, (ring_group, buffer_group) in enumerate(plan)]
            offset = pool.submit(offset_job, base / "offset", deck_text, cells_text,
                                 crossing_levels(time, waves), vdd, environment, options.keep)
            samples[number] = ((output, ring), runs, offset)

        try:
            rows, cpu = collect(samples, plan, nominal, options.out, vdd)
        except BaseException:
            # stop the queued runs, which would otherwise go on for an hour
            pool.shutdown(wait=False, cancel_futures=True)
            raise

    report = table(rows, nominal)
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "split.txt").write_text(report)
    print(report, end="")
    print(f"{len(rows) * (len(plan) + 2)} ngspice runs, {cpu:.0f} s of CPU in those made now")


def collect(samples, plan, nominal, out, vdd):
    """Rows of the table from the finished runs, sample by sample, and the CPU seconds they took."""
    rows = []
    cpu = 0.0
    for number, (full, runs, offset) in samples.items():
        drawn, seconds, found = offset.result()
        cpu += seconds
        for index, future in enumerate(runs):
            values, seconds = future.result()
            cpu += seconds
            if values != drawn:
                raise SplitError(f"sample {number}: run {index} drew other numbers than the offset sweep")
        base = out / f"sample_{number}"
        results = [run_figures(base / f"run_{index}", vdd)[:2] for index in range(len(plan))]
        parts, share = shares(full, nominal, results, plan)
        rows.append({"sample": number, "full": full, "parts": parts, "share": share,
                     "offset": [1e3 * found[phase] for phase, _ in PHASE_BUFFERS.values()]})
        print(f"sample {number} split", file=sys.stderr, flush=True)
    return rows, cpu


def corner_supply(run_folder):
    """The supply that signoff gave the ss runs, from the header of a sample deck."""
    deck = run_folder / "spec" / "quad" / "ss_sample_1" / "run.sp"
    if not deck.is_file():
        raise SplitError(f"{deck}: not found")
    match = re.search(r"^\.param vdd=(\S+)", deck.read_text(), re.M)
    if not match:
        raise SplitError(f"{deck}: no .param vdd")
    return spice_number(match[1])


def read_offsets(path):
    names = tuple(phase for phase, _ in PHASE_BUFFERS.values())
    sweep, outputs = measure.read_wrdata(path, names)
    return sweep, outputs


# Report

SHORT = {"none": "none", "pair": "pair", "loads": "loads", "tail": "tail", "varactors and bank": "var+bank",
         "tracking unit": "track", "bias": "bias", "input pair and tail": "b.pair", "NMOS mirror": "b.nmir",
         "PMOS loads and mirrors": "b.pmos", "inverters": "b.inv", "trim": "b.trim"}
COLUMNS = ("none",) + RING_GROUPS + BUFFER_GROUPS


def table(rows, nominal):
    header = (["sample", "ring deg", "out deg"] + [f"os {phase} mV" for phase, _ in PHASE_BUFFERS.values()]
              + [f"{SHORT[group]} %" for group in COLUMNS] + ["rest %"])
    values = []
    for row in rows:
        output, ring = row["full"]
        share = [row["share"][group] for group in COLUMNS]
        values.append([float(np.max(np.abs(ring))), float(np.max(np.abs(output)))] + row["offset"]
                      + share + [100.0 - sum(share)])
    values = np.array(values)
    spread = values.std(axis=0, ddof=1) if len(rows) > 1 else np.full(values.shape[1], math.nan)
    body = [[str(row["sample"])] + formatted(line) for row, line in zip(rows, values)]
    body += [["mean"] + formatted(values.mean(axis=0)), ["std"] + formatted(spread)]
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [header] + body]

    # pooled over every pair of every sample
    outputs = np.concatenate([row["full"][0] for row in rows])
    rings = np.concatenate([row["full"][1] for row in rows])
    buffers = outputs - rings
    lines += ["", f"pooled over {len(rows)} samples, rms a pair: output {rms(outputs):.2f} deg, "
              f"ring {rms(rings):.2f} deg, buffers {rms(buffers):.2f} deg"]
    lines.append(f"{'group':>24}  {'rms deg':>8}  {'% output':>8}  {'% ring or buffers':>17}")
    nominal_ring = np.tile(nominal[1], len(rows))
    nominal_buffer = np.tile(nominal[0] - nominal[1], len(rows))
    for group in COLUMNS:
        part = np.concatenate([row["parts"][group] for row in rows])
        if group == "none":
            own_text = (f"{100 * nominal_ring @ rings / (rings @ rings):.1f}, "
                        f"{100 * nominal_buffer @ buffers / (buffers @ buffers):.1f}")
        elif group in RING_GROUPS:
            own_text = f"{100 * part @ rings / (rings @ rings):.1f}"
        else:
            own_text = f"{100 * part @ buffers / (buffers @ buffers):.1f}"
        lines.append(f"{group:>24}  {rms(part):8.3f}  {100 * part @ outputs / (outputs @ outputs):8.1f}  {own_text:>17}")
    return "\n".join(lines) + "\n"


def formatted(line):
    """Errors to 0.01 deg, offsets to 0.1 mV, shares to 0.1%."""
    return [f"{value:.2f}" if index < 2 else f"{value:.1f}" for index, value in enumerate(line)]


def rms(values):
    return math.sqrt(float(np.mean(np.asarray(values) ** 2)))


if __name__ == "__main__":
    measure.command_line("quad_split", main, (SplitError, measure.MeasureError, ValueError))
