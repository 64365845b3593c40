#!/usr/bin/env python3
"""Agreement bench: the model and the whole transistor top, both started in lock, on one reference
phase step."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_bench  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
import model_loop  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = loop_bench.REFERENCE_PERIOD
LOCK_START = 300e-12
CP_DELAY = 2e-9

# An event of DECIDED_ERROR or more must move the filter the right way; C1 and vctrl are read
# PULSE_MARGIN ahead of each event.
DECIDED_ERROR = 100e-12
PULSE_MARGIN = 0.5e-9

# The ring runs free with the cp off from FREE_RUN_FROM until the first reference edge, which comes
# LOCK_START after the first rising div edge past SETTLE. The kicked start leaves the coupling
# capacitors of the ring's varactor gates off their bias, and the ring speeds up by about 0.1% while
# they settle (tau about 25 ns at tt), so the free run that scales the model's ring starts late.
FREE_RUN_FROM = 110e-9
SETTLE = 150e-9

# The model starts from C1 and vctrl averaged over the last START_SPAN before the first div edge.
START_SPAN = 2e-9

# Reference edges 1 to STEP_EDGE - 1 keep the start's phase, and every edge from STEP_EDGE on comes
# STEP earlier, which adds twice the start's error of div leading as div lagging.
STEP_EDGE = 6
STEP = -2 * LOCK_START
CYCLES = 15

VECTORS = ("ref", "div", "ph0", "zero", "vctrl")


# Transistor run

def control(vdd, data):
    """Control block of the transistor run. It waits for the first rising div edge after SETTLE,
    places the reference and the cp enable from it, and moves the reference by STEP while ref is
    low after edge STEP_EDGE - 1."""
    half = 0.5 * vdd
    vectors = "v(ref) v(div) v(ph0) v(xtop.xlpf.zero) v(xtop.vctrl)"
    # only a bound: the run stops at tend
    stop = SETTLE + (CYCLES + 4.5) * REFERENCE_PERIOD

    def reference(delay):
        return (f"alter @vref[pulse] = [ 0 {vdd:g} $&{delay} 100p 100p {0.495 * REFERENCE_PERIOD * 1e9:g}n "
                f"{REFERENCE_PERIOD * 1e9:g}n ]")

    return "\n".join([
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"stop when time gt {SETTLE * 1e9:g}n",
        f"tran 40p {stop * 1e9:.3f}n",
        "delete all",
        f"stop when v(div) lt {0.25 * vdd:.4f}",
        "resume",
        "delete all",
        f"stop when v(div) gt {half:.4f}",
        "resume",
        "delete all",
        "let n = length(time)",
        f"let cross = time[n-2] + ({half:.4f} - v(div)[n-2]) * (time[n-1] - time[n-2]) / (v(div)[n-1] - v(div)[n-2])",
        f"let tref = cross + {LOCK_START:.4e}",
        f"let tcp = tref + {CP_DELAY:.4e}",
        "let tcp_end = tcp + 100e-12",
        f"let tstep = tref + {(STEP_EDGE - 0.25) * REFERENCE_PERIOD:.4e}",
        f"let tstepped = tref + {STEP:.4e}",
        f"let tend = tref + {(CYCLES + 1) * REFERENCE_PERIOD + CP_DELAY:.4e}",
        "echo agree_cross = $&cross",
        "echo agree_tcp = $&tcp",
        reference("tref"),
        f"alter @vcpen[pwl] = [ 0 0 $&tcp 0 $&tcp_end {vdd:g} ]",
        "stop when time gt $&tstep",
        "resume",
        "delete all",
        reference("tstepped"),
        "stop when time gt $&tend",
        "resume",
        f"wrdata {data} {vectors}",
        "rusage totaltime",
        ".endc",
    ])


def transistor_run(folder, values, vdd):
    """The whole top from its preset with the reference silent and the cp off, then in lock with
    the phase step. Returns the record and the cp enable time."""
    text = loop_bench.deck("loop", values | {"tref": "1u", "tcp": "1u"}, control(vdd, "agree.dat"))
    output = loop_bench.simulate(folder, "agree_run", text)
    found = {}
    for name in ("agree_cross", "agree_tcp"):
        lines = re.findall(rf"(?m)^{name} = (\S+)", output)
        if len(lines) != 1:
            raise MeasureError(f"the transistor run printed {len(lines)} {name} lines, expected one; see agree_run.log")
        found[name] = float(lines[0])
    time, record = measure.read_wrdata(folder / "agree.dat", VECTORS)
    return time, record, found["agree_tcp"]


def transistor_edges(time, record, vdd):
    half = 0.5 * vdd
    return {name: measure.rising_edges(time, record[name], threshold=half, settle=0.0)
            for name in ("ref", "div", "ph0")}


def free_running(time, vctrl, ph0, start, end):
    """ph0 frequency from its rising edges between start and end, and the average vctrl over them."""
    edges = ph0[(ph0 >= start) & (ph0 <= end)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} ph0 edges between {start * 1e9:.1f} and {end * 1e9:.1f} ns, "
                           "too few for the free-running frequency")
    return (edges.size - 1) / (edges[-1] - edges[0]), measure.average(time, vctrl, edges[0], edges[-1])


# cp at the loop's code

CP_LEAD = 1e-9


def cp_at_code(folder, vdd, code, vctrl):
    """Up and down pulse currents and the charge of a locked cycle of the pfd and cp at the Icp code
    and vctrl of the loop, with the deck of the pfd bench. Charges come from the trapezoidal integral
    of the output current: ngspice's meas integ applies Simpson's rules wherever steps are equal,
    and the step-to-step ringing of the trapezoidal method in the cp's switch currents then adds up
    to about 2 fC a cycle."""
    if code <= 0:
        raise MeasureError(f"Icp code {code}: the cp is off")
    # each window starts 1 ns ahead of its cycle's edges and ends 19 ns after them
    windows = {"lock": (24e-9, 64e-9), "lead": (64e-9, 84e-9), "lag": (103e-9, 123e-9)}
    lines = [".control", "set num_threads=1", "tran 5p 124n 0 50p", "let charge = integ(i(vcharge))"]
    for name, (start, end) in windows.items():
        lines += [f"meas tran {name}_a find charge at={start * 1e9:g}n",
                  f"meas tran {name}_b find charge at={end * 1e9:g}n",
                  f"let {name}_q = {name}_b - {name}_a",
                  f"echo {name}_charge = $&{name}_q"]
    lines += [".endc", f".param icp={code:d} vc0={vctrl:.4f}"]
    output, cpu = blocks.simulate(folder, "agree_cp",
                                  blocks.deck("Ambraq agreement bench: pfd and cp at the loop's code", "agree_cp.sp",
                                              "\n".join(lines), blocks.header(folder)))
    charge = {name: blocks.printed(output, f"{name}_charge") for name in windows}
    # the lock window holds two cycles; ref leads by CP_LEAD in the lead cycle, div in the lag cycle
    locked = 0.5 * charge["lock"]
    return {"cpu": cpu, "lock_charge": locked, "up": (charge["lead"] - locked) / CP_LEAD,
            "down": (locked - charge["lag"]) / CP_LEAD}


def cp_parameters(params, cp, code):
    """Icp, its mismatch and the leakage of the model's cp from the pulse currents and locked charge
    at the loop's code, as fit_parameters takes them from code 32."""
    icp = 0.5 * (cp["up"] + cp["down"])
    if icp <= 0:
        raise MeasureError(f"pulse currents of {cp['up'] * 1e6:.2f} and {cp['down'] * 1e6:.2f} uA")
    mismatch = (cp["up"] - cp["down"]) / icp
    return {"icp_lsb": icp / code, "icp_mismatch": mismatch,
            "icp_leak": (model_bench.leak_current(cp["lock_charge"], icp, mismatch, params["pfd_reset_ps"])
                         + params["ring_leak"])}


# Model run

def model_references(ref, first_div):
    """Reference edges of the model run, in ps after its own first div edge."""
    return "\n".join(f"{(edge - first_div) * 1e12:.3f}" for edge in ref) + "\n"


def read_model(path):
    """Edges and filter samples (C1 and vctrl) that model/agree_bench.sv printed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: not found")
    edges = {"ref": [], "div": [], "ph0": []}
    samples, start, errors = [], None, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("ref", "div", "ph0", "c1", "start", "assert_errors"):
            continue
        try:
            if fields[0] == "c1" and len(fields) == 4:
                samples.append((float(fields[1]) * 1e-12, float(fields[2]), float(fields[3])))
            elif fields[0] == "start" and len(fields) == 4:
                start = (float(fields[1]) * 1e-12, float(fields[2]), float(fields[3]))
            elif fields[0] == "assert_errors" and len(fields) == 3:
                errors = int(fields[2])
            elif fields[0] in edges and len(fields) == 2:
                edges[fields[0]].append(float(fields[1]) * 1e-12)
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: not an edge or a sample: {line.strip()}")
    if start is None or errors is None:
        raise MeasureError(f"{path}: the model run did not finish")
    if len(samples) < 2:
        raise MeasureError(f"{path}: {len(samples)} C1 samples")
    samples = np.array(samples)
    result = {name: np.array(values) for name, values in edges.items()}
    result.update(start=start[0], start_c1=start[1], start_vctrl=start[2], assert_errors=errors,
                  time=samples[:, 0], c1=samples[:, 1], vctrl=samples[:, 2])
    return result


def model_filter(model, moments):
    """C1 and vctrl of the model run at the moments. The model takes its filter state at its first
    div edge, so a moment ahead of it reads the state it was given."""
    c1 = sample(model["time"], model["c1"], moments)
    vctrl = sample(model["time"], model["vctrl"], moments)
    early = moments <= model["start"]
    c1[early], vctrl[early] = model["start_c1"], model["start_vctrl"]
    return c1, vctrl


def model_run(folder, params, values, ratio, temp, references, cp_after, start_state):
    sources = [ROOT / "model" / "agree_bench.sv", ROOT / "model" / "ambraq_model.sv"]
    binary = model_bench.build_model(folder, params, top="agree_bench", sources=sources)
    (folder / "agree_ref.txt").write_text(references)
    arguments = [f"+band={int(values['band'])}", f"+icp={int(values['icp'])}",
                 f"+ratio={model_bench.RATIOS.index(ratio)}", f"+vc0={float(values['vc0']):.6f}",
                 f"+temp={temp:g}", f"+settle_ps={FREE_RUN_FROM * 1e12:.0f}", f"+cp_ps={cp_after * 1e12:.3f}",
                 f"+vc1_start={start_state[0]:.7f}", f"+vctrl_start={start_state[1]:.7f}"]
    with open(folder / "agree_model.log", "w") as log:
        done = subprocess.run([str(binary)] + arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=600)
    if done.returncode:
        raise MeasureError(f"the model run failed ({done.returncode}); see agree_model.log")
    return read_model(folder / "agree_model.log")


# Figures

def cycles(ref, div, ph0, count):
    """Phase error (div minus ref) at each of the first count + 1 reference edges, the moment
    PULSE_MARGIN ahead of each event, and the ph0 count of each of the first count divider cycles."""
    ref = np.asarray(ref, dtype=float)
    div = np.sort(np.asarray(div, dtype=float))
    if ref.size < count + 1:
        raise MeasureError(f"{ref.size} reference edges, {count + 1} needed")
    if div.size == 0:
        raise MeasureError("no div edge")
    ref = ref[:count + 1]
    intervals = np.diff(ref)
    if np.any(np.abs(intervals - REFERENCE_PERIOD) > 0.1 * REFERENCE_PERIOD):
        raise MeasureError("reference edges more than 10% off their period; an edge is missing or doubled")
    nearest = np.clip(np.searchsorted(div, ref), 1, max(div.size - 1, 1))
    before, after = div[nearest - 1], div[np.minimum(nearest, div.size - 1)]
    matched = np.where(np.abs(after - ref) < np.abs(before - ref), after, before)
    error = matched - ref
    if np.any(np.abs(error) >= 0.5 * REFERENCE_PERIOD):
        k = int(np.argmax(np.abs(error) >= 0.5 * REFERENCE_PERIOD))
        raise MeasureError(f"reference edge {k} at {ref[k] * 1e9:.3f} ns has no div edge within half a period")
    ph0 = np.asarray(ph0, dtype=float)
    counts = np.array([np.count_nonzero((ph0 >= a) & (ph0 < b)) for a, b in zip(matched[:-1], matched[1:])])
    return error, np.minimum(ref, matched) - PULSE_MARGIN, counts


def sample(time, value, moments):
    time = np.asarray(time, dtype=float)
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise MeasureError("the record does not span the reference edges")
    return np.interp(moments, time, np.asarray(value, dtype=float))


def settled(c1, vctrl, c1_f, c2_f):
    """The level that C1 and vctrl settle to once the charge on them has shared out. The step of C1
    alone over a cycle still carries the tail of earlier events, since R times the vctrl node's
    capacitance is two to three reference periods, so a correction is judged on this level."""
    if c1_f <= 0 or c2_f <= 0:
        raise MeasureError(f"filter capacitances of {c1_f:g} and {c2_f:g} F")
    return (c1_f * np.asarray(c1, dtype=float) + c2_f * np.asarray(vctrl, dtype=float)) / (c1_f + c2_f)


def corrections(error, level, kvco):
    """Events with an error of DECIDED_ERROR or more, and those among them whose step of the filter
    level to the next event, times the sign of Kvco, has the other sign (up when div lags). Event 0
    is left out, since the cp is still off while it acts."""
    if kvco == 0:
        raise MeasureError("Kvco of zero")
    event = np.asarray(error, dtype=float)[1:-1]
    step = np.diff(np.asarray(level, dtype=float))[1:]
    decided = np.abs(event) >= DECIDED_ERROR
    wrong = decided & (np.sign(step) * np.sign(kvco) != np.sign(event))
    return int(np.count_nonzero(decided)), int(np.count_nonzero(wrong))


def difference_pct(model, transistors):
    """Largest difference of two sequences in percent of the transistors' swing."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size < 2:
        raise MeasureError(f"sequences of {model.size} and {transistors.size} values")
    swing = float(transistors.max() - transistors.min())
    if swing <= 0:
        raise MeasureError("the transistor sequence has no swing")
    return 100 * float(np.max(np.abs(model - transistors))) / swing


def agreement(model, transistors):
    """Phase error and the C1 step from the first event, model against transistors, each in percent
    of the transistors' swing over the window."""
    error_m, ahead_m = model
    error_t, ahead_t = transistors
    phase = difference_pct(error_m, error_t)
    c1 = difference_pct(np.asarray(ahead_m) - ahead_m[0], np.asarray(ahead_t) - ahead_t[0])
    return phase, c1


def cycle_frequency(time, vctrl, ph0, bounds):
    """ph0 frequency and average vctrl over each span between consecutive bounds, from the ph0
    edges inside it."""
    rows = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        rows.append(free_running(time, vctrl, ph0, start, end))
    return np.array(rows)


def vctrl_capacitance(params, vctrl):
    """Drawn C2 and the measured vctrl load, straight between the window points as in the model."""
    load, vmid = params["cload"], params["vmid"]
    if vctrl < vmid:
        extra = load["vmid"] + (load["vlo"] - load["vmid"]) * (vmid - vctrl) / (vmid - params["vlo"])
    else:
        extra = load["vmid"] + (load["vhi"] - load["vmid"]) * (vctrl - vmid) / (params["vhi"] - vmid)
    return params["c2"] + extra


def write_table(path, rows):
    lines = ["# cycle; phase error (ps), C1 and settled filter level from the first event (uV), "
             "transistors then model; ph0 count"]
    for k, row in enumerate(rows):
        count = "-" if row[-1] is None else f"{row[-1]:d}"
        lines.append(f"{k:2d} " + " ".join(f"{value:9.1f}" for value in row[:-1]) + f" {count}")
    Path(path).write_text("\n".join(lines) + "\n")


# Main

def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_RATIO", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    ratio = int(float(os.environ["SIGNOFF_RATIO"]))
    values = loop_bench.preset("loop", os.environ["SIGNOFF_CORNER"], ratio) | {"ratio": ratio}
    values.pop("start_ps")
    band, vc0 = int(values["band"]), float(values["vc0"])

    # model parameters from the block runs
    # at the corner temperature only: the model run below keeps it throughout
    params, _, _, cpu = model_bench.measure_blocks(folder, vdd, temp, far=False)
    c1_f, c2_f = params["c1"], vctrl_capacitance(params, vc0)

    # pulses of the cp at the loop's code and vctrl; the model bench's pfd run pulses code 32 at vmid
    cp = cp_at_code(folder, vdd, int(values["icp"]), vc0)
    cpu["cp_code"] = cp["cpu"]
    params.update(cp_parameters(params, cp, int(values["icp"])))

    # transistor top
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    time, record, cp_on = transistor_run(folder, values, vdd)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu["top"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    edges = transistor_edges(time, record, vdd)
    ref_t = edges["ref"]
    error_t, moments, counts = cycles(ref_t, edges["div"], edges["ph0"], CYCLES + 1)
    c1_t = sample(time, record["zero"], moments)
    level_t = settled(c1_t, sample(time, record["vctrl"], moments), c1_f, c2_f)
    first_div = ref_t[0] + error_t[0]
    free_hz, free_vctrl = free_running(time, record["vctrl"], edges["ph0"], FREE_RUN_FROM, ref_t[0])
    start_state = (measure.average(time, record["zero"], first_div - START_SPAN, first_div),
                   measure.average(time, record["vctrl"], first_div - START_SPAN, first_div))

    # model at the top's free-running frequency and filter state
    params["ring_factor"] = free_hz / model_bench.frequency(params, band, free_vctrl)
    kvco = model_bench.kvco_at(params, band, free_vctrl)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    model = model_run(folder, params, values, ratio, temp, model_references(ref_t[:CYCLES + 2], first_div),
                      cp_on - first_div, start_state)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu["model"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if model["assert_errors"]:
        raise MeasureError(f"{model['assert_errors']} assertion errors in the model run; see agree_model.log")
    error_m, moments_m, _ = cycles(model["ref"], model["div"], model["ph0"], CYCLES + 1)
    c1_m, vctrl_m = model_filter(model, moments_m)
    level_m = settled(c1_m, vctrl_m, c1_f, c2_f)

    # comparison
    # the top's own Kvco, from its ph0 frequency and vctrl over each reference cycle
    spans = cycle_frequency(time, record["vctrl"], edges["ph0"], np.concatenate(([FREE_RUN_FROM], ref_t[:CYCLES + 2])))
    top_kvco = np.polyfit(spans[:, 1], spans[:, 0], 1)[0]
    decided, wrong = corrections(error_t, level_t, kvco)
    _, wrong_m = corrections(error_m, level_m, kvco)
    phase_pct, c1_pct = agreement((error_m, c1_m), (error_t, c1_t))
    rows = [(error_t[k] * 1e12, (c1_t[k] - c1_t[0]) * 1e6, (level_t[k] - level_t[0]) * 1e6,
             error_m[k] * 1e12, (c1_m[k] - c1_m[0]) * 1e6, (level_m[k] - level_m[0]) * 1e6,
             int(counts[k]) if k < counts.size else None) for k in range(error_t.size)]
    write_table(folder / "agree_cycles.txt", rows)
    print("agree: CPU seconds " + ", ".join(f"{key} {value:.1f}" for key, value in cpu.items()))
    print(f"agree: band {band}, Icp code {values['icp']}, vc0 {vc0} V, N = {ratio}; model Kvco "
          f"{kvco * 1e-6:.1f} MHz/V at {free_vctrl:.4f} V, C1 {c1_f * 1e12:.2f} pF, vctrl node {c2_f * 1e12:.3f} pF")
    print("agree: cycle, error (ps), C1 and settled level (uV), transistors then model")
    for k, row in enumerate(rows):
        print("agree: " + f"{k:2d} " + " ".join(f"{value:8.1f}" for value in row[:-1]))
    measure.print_figures([
        ("count_errors", float(np.count_nonzero(counts != ratio))),
        ("correction_cycles", float(decided)),
        ("correction_errors", float(wrong)),
        ("model_correction_errors", float(wrong_m)),
        ("step_error_pct", max(phase_pct, c1_pct)),
        ("phase_error_pct", phase_pct),
        ("c1_error_pct", c1_pct),
        ("start_error_ps", error_t[0] * 1e12),
        ("step_ps", (ref_t[STEP_EDGE] - ref_t[STEP_EDGE - 1] - REFERENCE_PERIOD) * 1e12),
        ("phase_swing_ps", (error_t.max() - error_t.min()) * 1e12),
        ("c1_swing_uv", (c1_t.max() - c1_t.min()) * 1e6),
        ("free_run_mhz", free_hz * 1e-6),
        ("free_run_vctrl_v", free_vctrl),
        ("start_vctrl_mv", (start_state[1] - start_state[0]) * 1e3),
        ("ring_factor", params["ring_factor"]),
        ("icp_up_ua", cp["up"] * 1e6),
        ("icp_down_ua", cp["down"] * 1e6),
        ("cp_lock_charge_fc", cp["lock_charge"] * 1e15),
        ("kvco_top_mhz_per_v", top_kvco * 1e-6),
        ("kvco_model_mhz_per_v", kvco * 1e-6),
    ])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model_loop.LoopError, OSError, subprocess.TimeoutExpired) as error:
        print(f"agree_bench: {error}", file=sys.stderr)
        sys.exit(1)
