#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's parameters from them, the linearised loop,
and the logic closed around the model (lock from reset, temperature ramp, forced tracking step)."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks as blocks  # noqa: E402
import model_loop as loop  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RATIOS = (8, 10, 12)
REFERENCE_HZ = 50e6
BANDS = 16
POINTS = ("vlo", "vmid", "vhi")


# Window and table

def window_fractions(path=ROOT / "benches" / "ring.sp"):
    """vlo, vmid and vhi as fractions of vdd, from the window parameters of the ring bench."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: not found; the window points vlo, vmid and vhi are read from it")
    text = path.read_text(errors="replace")
    fractions = {}
    for point in POINTS:
        found = re.findall(rf"\b{point}\s*=\s*\{{\s*([^*{{}}]*?)\s*\*\s*vdd\s*\}}", text)
        if not found:
            raise MeasureError(f"{path}: no {point}={{X*vdd}} parameter, from which the model takes its window")
        if len(set(found)) > 1:
            raise MeasureError(f"{path}: {point} is set {len(found)} times, to {', '.join(sorted(set(found)))}")
        try:
            fractions[point] = float(found[0])
        except ValueError:
            raise MeasureError(f"{path}: {point}={{{found[0]}*vdd}} is not a plain fraction of vdd")
        if not 0 < fractions[point] < 1:
            raise MeasureError(f"{path}: {point} at {fractions[point]:g} of vdd, outside the rails")
    if not fractions["vlo"] < fractions["vmid"] < fractions["vhi"]:
        raise MeasureError(f"{path}: window points out of order: {fractions}")
    return fractions


def read_icp_table(path=ROOT / "rtl" / "icp_table.svh"):
    """{(band, ratio): code} from the unpacked table of rtl/icp_table.svh."""
    table = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*6'd(\d+),\s*6'd(\d+),\s*6'd(\d+),?\s*//\s*band\s+(\d+)\s*$", line)
        if found:
            band = int(found[4])
            for ratio, code in zip(RATIOS, found.groups()[:3]):
                table[(band, ratio)] = int(code)
    if len(table) != BANDS * len(RATIOS):
        raise MeasureError(f"{path}: {len(table)} table entries, expected {BANDS * len(RATIOS)}")
    return table


# Parameters

def linear_coefficient(points, nominal_temp, nominal_value):
    """Relative temperature coefficient (1/K) of a value, least squares through the nominal point."""
    numerator = sum((t - nominal_temp) * (v / nominal_value - 1) for t, v in points)
    denominator = sum((t - nominal_temp) ** 2 for t, v in points)
    if denominator == 0:
        raise MeasureError("no temperature away from the corner's own")
    return numerator / denominator


def varactor_shift(sweep, resistance, c0_at_temp, params, vmid):
    """Shift along vctrl (V) of the band-0 curve at another temperature against the corner's fit."""
    vctrl, freq = sweep
    measured = blocks.capacitance(freq, resistance) - c0_at_temp
    best = None
    for k in range(-300, 301):
        shift = k * 1e-3
        model = np.array([varactor(params, v - shift) for v in vctrl])
        error = float(((measured - model) ** 2).mean())
        if best is None or error < best[0]:
            best = (error, shift)
    return best[1]


def fit_parameters(vdd, temp, fractions, ring, others, stage, cp, pfd):
    """Every model parameter of the corner from the block runs."""
    window = {point: fractions[point] * vdd for point in POINTS}
    vmid = window["vmid"]
    rl_by_temp = dict(stage["rl"])
    rl = rl_by_temp[temp]

    # capacitance fit at the corner temperature
    sweeps = blocks.sweeps_of(ring)
    fit = blocks.varactor_table(sweeps, rl, vmid, window["vlo"] - blocks.RAMP_MARGIN / 2,
                                window["vhi"] + blocks.RAMP_MARGIN / 2)
    params = {"vdd": vdd, "vlo": window["vlo"], "vmid": vmid, "vhi": window["vhi"], "rl": rl,
              "ring_factor": 1.0, "c0": fit["c0"], "cu": fit["cu"], "cv_start": fit["cv_start"],
              "cv_step": fit["cv_step"], "cv_table": fit["cv_table"]}

    # temperature: load resistance from the stage, bank and fixed capacitance from the other runs.
    # Without ring runs at other temperatures (the agreement bench, whose model keeps the corner's
    # own temperature, so that every temperature term multiplies zero) those terms stay zero.
    c0_points, cu_points, shifts = [], [], []
    for other_temp, other in others.items():
        r_other = rl_by_temp[other_temp]
        band0 = blocks.sweeps_of(other)[0]
        mid15 = blocks.hold_frequency(other, "band15_mid")
        c15 = float(blocks.capacitance(mid15, r_other))
        c0_other = blocks.local_line(band0[0], blocks.capacitance(band0[1], r_other), vmid, blocks.LOCAL_WIDTH)[0]
        c0_points.append((other_temp, c0_other))
        cu_points.append((other_temp, (c15 - c0_other) / 15))
        shifts.append((other_temp, varactor_shift(band0, r_other, c0_other, params, vmid)))
    params["t_nom"] = temp
    params["tc_r"] = linear_coefficient(list(rl_by_temp.items()), temp, rl)
    params["temperature_terms"] = bool(others)
    if others:
        params["tc_c0"] = linear_coefficient(c0_points, temp, params["c0"])
        params["tc_cu"] = linear_coefficient(cu_points, temp, params["cu"])
        params["cv_shift"] = (sum((t - temp) * s for t, s in shifts) / sum((t - temp) ** 2 for t, s in shifts))
    else:
        params["tc_c0"] = params["tc_cu"] = params["cv_shift"] = 0.0

    # tracking unit: its size from the ring, its curve against ramp time from the stage
    f_off = blocks.hold_frequency(ring, "track_off")
    f_on = blocks.hold_frequency(ring, "track_on")
    params["track_c"] = float(blocks.capacitance(f_on, rl) - blocks.capacitance(f_off, rl))
    time, gate = stage["track_ramp"]
    ramp, curve = blocks.track_curve(stage["track_points"], stage["track_points"][0][1], time, gate,
                                     blocks.TRACK_EDGE, fractions=11, stop=blocks.FAST_EDGE)
    params["track_ramp_us"] = ramp * 1e6
    params["track_curve"] = curve
    params["track_fast_ns"] = stage["track_fast_ns"]

    # vctrl load: ring, window comparators and the cp output
    ring_load = blocks.loads_of(ring, vdd, fractions)
    extra = cp["window_load"] + cp["cp_load"]
    params["cload"] = {point: ring_load[point] + extra for point in POINTS}
    params["ring_load"] = ring_load
    params["window_load"] = cp["window_load"]
    params["cp_load"] = cp["cp_load"]

    # cp, PFD, filter
    mid = cp["vmid"]
    icp32 = 0.5 * (mid["up"] + mid["down"])
    params["icp_lsb"] = icp32 / 32
    params["icp_codes"] = cp["codes"]
    params["icp_mismatch"] = (mid["up"] - mid["down"]) / icp32
    params["icp_mismatch_window"] = max(abs(cp[p]["up"] - cp[p]["down"]) / (0.5 * (cp[p]["up"] + cp[p]["down"]))
                                        for p in POINTS)
    params["pfd_reset_ps"] = min(pfd["up_ps"], pfd["dn_ps"])
    # into vctrl: the cp's own leakage and the ring's, which draws current off vctrl
    params["ring_leak"] = ring["leak"]
    params["icp_leak"] = (leak_current(pfd["charge"], icp32, params["icp_mismatch"], params["pfd_reset_ps"])
                          + params["ring_leak"])
    params["r"] = cp["lpf_r"]
    params["c1"] = cp["lpf_c1"]
    params["c2"] = cp["lpf_c2"]

    # buffers
    params["trim_lsb_pct"] = blocks.trim_lsb(ring["duty_plain_sum"], ring["duty_trimmed_sum"])
    for phase in ("0", "90", "180", "270"):
        params[f"duty{phase}_pct"] = ring[f"duty_ph{phase}"] - 50.0

    # ring from the stage's 45-degree frequency, against the ring at vmid in each swept band: the
    # chain's wp for the row, the small-signal and the sine's wp beside it (not where the chain was
    # not run, as in the agreement bench)
    ring_at_mid = {band: 1 / (2 * math.pi * rl * fit["band_mid"][band]) for band in blocks.RING_BANDS}
    params["ring_at_mid"] = ring_at_mid
    params["ring_from_stage_ac_pct"] = stage_error_pct(ring_at_mid, {b: stage[f"f45_{b}"] for b in ring_at_mid})
    if all(f"wp_chain_{b}" in stage for b in ring_at_mid):
        params["ring_from_stage_pct"] = stage_error_pct(ring_at_mid, {b: stage[f"wp_chain_{b}"] for b in ring_at_mid})
        params["ring_from_stage_sine_pct"] = stage_error_pct(ring_at_mid, {b: stage[f"wp_sine_{b}"] for b in ring_at_mid})
    params["cv_slope"] = varactor_slopes(sweeps, rl, window)
    params["fit_rms_ff"] = fit["cv_rms"] * 1e15
    params["bias_settle_ns"] = 1000.0
    return params, sweeps


def leak_current(charge, icp, mismatch, reset_ps):
    """Leakage (A) from the charge into the filter over a locked cycle: what the up/down mismatch
    during the reset overlap does not give."""
    return (charge - icp * mismatch * reset_ps * 1e-12) * REFERENCE_HZ


def stage_error_pct(ring, predicted):
    """Largest difference, in percent, between the ring's frequency and the one predicted from the
    stage, both {band: Hz}."""
    if not ring or set(ring) != set(predicted):
        raise MeasureError(f"ring bands {sorted(ring)} and stage bands {sorted(predicted)} differ")
    return max(100 * abs(predicted[band] - ring[band]) / ring[band] for band in ring)


def varactor(params, vctrl):
    """Cv of the table, straight between its points and carried on beyond its ends (cv_of)."""
    table = params["cv_table"]
    position = (vctrl - params["cv_start"]) / params["cv_step"]
    k = min(max(int(math.floor(position)), 0), len(table) - 2)
    return table[k] + (table[k + 1] - table[k]) * (position - k)


def frequency(params, band, vctrl, temp=None, track=0.0):
    """The SV model's ring_hz at the corner, or at another temperature."""
    dtemp = 0.0 if temp is None else temp - params["t_nom"]
    cv = varactor(params, vctrl - params.get("cv_shift", 0.0) * dtemp)
    r = params["rl"] * (1 + params.get("tc_r", 0.0) * dtemp)
    c = (params["c0"] * (1 + params.get("tc_c0", 0.0) * dtemp)
         + band * params["cu"] * (1 + params.get("tc_cu", 0.0) * dtemp) + cv + track * params.get("track_c", 0.0))
    return params["ring_factor"] / (2 * math.pi * r * c)


def model_error_pct(params, sweeps):
    """Largest difference, in percent, between the model's ring frequency and a swept band's own
    over the window."""
    worst = 0.0
    for band, (vctrl, freq) in sweeps.items():
        inside = (vctrl >= params["vlo"]) & (vctrl <= params["vhi"])
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"band {band}: no sweep inside the window")
        model = np.array([frequency(params, band, v) for v in vctrl[inside]])
        worst = max(worst, float(np.max(np.abs(model / freq[inside] - 1))) * 100)
    return worst


def icp_at(params, code, point="vmid"):
    """Icp (A) of a code at a window point, the mean of the measured up and down currents; without
    measured codes, code times the LSB of code 32."""
    measured = params.get("icp_codes")
    if not measured:
        return code * params["icp_lsb"]
    measured = {int(key): value for key, value in measured.items()}
    if code in measured:
        return 0.5 * (measured[code][point]["up"] + measured[code][point]["down"])
    return 0.5 * (code_currents(params, "up", point)[code] + code_currents(params, "down", point)[code])


def code_error_pct(params, codes):
    """Largest difference, in percent, between a code's measured Icp and code times the LSB of
    code 32, over the given codes and the window points."""
    worst = 0.0
    for code in codes:
        for point in POINTS:
            lsb = icp_at(params, 32, point) / 32
            worst = max(worst, 100 * abs(icp_at(params, code, point) / (code * lsb) - 1))
    return worst


def code_currents(params, direction, point="vmid"):
    """Current (A) of every code 0 to 63 in one direction ("up" or "down"): each measured code as
    measured, straight between them along the code from zero at code 0, and in proportion to the
    code above the largest measured one."""
    measured = {int(key): value for key, value in params["icp_codes"].items()}
    codes = sorted(measured)
    if not codes or codes[0] < 1 or codes[-1] > 63:
        raise MeasureError(f"measured cp codes {codes}, not within 1 to 63")
    xs = [0] + codes
    ys = [0.0] + [float(measured[code][point][direction]) for code in codes]
    if not all(math.isfinite(y) and y > 0 for y in ys[1:]):
        raise MeasureError(f"a measured {direction} current at {point} that is not positive: {ys[1:]}")
    return [float(np.interp(code, xs, ys)) if code <= codes[-1] else ys[-1] * code / codes[-1]
            for code in range(64)]


def kvco_at(params, band, vctrl, temp=None, dv=0.01):
    return (frequency(params, band, vctrl + dv, temp) - frequency(params, band, vctrl - dv, temp)) / (2 * dv)


# Linearised loop

def covering_bands(params, target, temp=None):
    """Bands whose window holds the target frequency; the nearest one where none does."""
    found = []
    nearest = None
    for band in range(BANDS):
        f_lo = frequency(params, band, params["vlo"], temp)
        f_hi = frequency(params, band, params["vhi"], temp)
        low, high = min(f_lo, f_hi), max(f_lo, f_hi)
        if low <= target <= high:
            found.append(band)
        distance = min(abs(target - low), abs(target - high))
        if nearest is None or distance < nearest[0]:
            nearest = (distance, band)
    return found or [nearest[1]]


def varactor_slopes(sweeps, resistance, points):
    """dC/dvctrl (F/V) of each swept band at each window point {name: vctrl}, from a local line
    through the band's own sweep."""
    slopes = {}
    for band, (vctrl, freq) in sweeps.items():
        c = blocks.capacitance(freq, resistance)
        slopes[band] = {name: blocks.local_line(vctrl, c, v, blocks.LOCAL_WIDTH)[1] for name, v in points.items()}
    return slopes


def local_kvco(params, band, point, target):
    """Kvco (Hz/V) at the target frequency in a band at a window point. At a fixed frequency
    Kvco is -2 pi RL f^2 dC/dvctrl; dC/dvctrl is the measured one of the swept bands, straight
    between them along the band code, since the varactor's slope differs from band to band by
    more than the 13-point table shows at the window edges."""
    slopes = params["cv_slope"]
    bands = sorted(slopes)
    slope = float(np.interp(band, bands, [slopes[b][point] for b in bands]))
    return -2 * math.pi * params["rl"] * target ** 2 * slope


def loop_cases(params, table):
    """Every ratio, every band that holds its frequency, at vlo, vmid and vhi."""
    cases = []
    design = loop.design_gain()
    for ratio in RATIOS:
        target = REFERENCE_HZ * ratio
        for band in covering_bands(params, target):
            code = table[(band, ratio)]
            for point in POINTS:
                icp = icp_at(params, code, point)
                kvco = local_kvco(params, band, point, target)
                c2 = params["c2"] + params["cload"][point]
                case = loop.analyse(icp, kvco, ratio, params["r"], params["c1"], c2)
                case.update({"ratio": ratio, "band": band, "point": point, "code": code, "icp": icp,
                             "kvco": kvco, "relative_gain": case["gain"] / design})
                cases.append(case)
    return cases


def kvco_edge_ratio(sweeps, vdd, fractions, bands=(0, 15)):
    """Least ratio of local Kvco at vlo or vhi to that at vmid, each from a straight line through
    the band's own sweep within 45 mV of the point."""
    worst = None
    for band in bands:
        vctrl, freq = sweeps[band]
        slope = {point: blocks.local_line(vctrl, freq, fractions[point] * vdd, blocks.LOCAL_WIDTH)[1]
                 for point in POINTS}
        if slope["vmid"] <= 0:
            raise MeasureError(f"band {band}: Kvco at vmid is {slope['vmid'] * 1e-6:.2f} MHz/V")
        for point in ("vlo", "vhi"):
            ratio = slope[point] / slope["vmid"]
            if worst is None or ratio < worst:
                worst = ratio
    return worst


# Model runs

def sv_parameters(params):
    values = {
        "RL_OHM": params["rl"], "C0_F": params["c0"], "CU_F": params["cu"],
        "CV_START_V": params["cv_start"], "CV_STEP_V": params["cv_step"],
        "RING_FACTOR": params["ring_factor"], "T_NOM_C": params["t_nom"], "TC_R": params["tc_r"],
        "TC_C0": params["tc_c0"], "TC_CU": params["tc_cu"], "CV_SHIFT_V_PER_K": params["cv_shift"],
        "TRACK_C_F": params["track_c"], "TRACK_RAMP_US": params["track_ramp_us"],
        "TRACK_FAST_NS": params["track_fast_ns"],
        "VDD": params["vdd"], "VLO": params["vlo"], "VMID": params["vmid"], "VHI": params["vhi"],
        "ICP_LSB_A": params["icp_lsb"], "ICP_MISMATCH": params["icp_mismatch"],
        "ICP_LEAK_A": params["icp_leak"], "PFD_RESET_PS": params["pfd_reset_ps"],
        "R_OHM": params["r"], "C1_F": params["c1"], "C2_F": params["c2"],
        "CLOAD_LO_F": params["cload"]["vlo"], "CLOAD_MID_F": params["cload"]["vmid"],
        "CLOAD_HI_F": params["cload"]["vhi"], "TRIM_LSB_PCT": params["trim_lsb_pct"],
        "DUTY0_PCT": params["duty0_pct"], "DUTY90_PCT": params["duty90_pct"],
        "DUTY180_PCT": params["duty180_pct"], "DUTY270_PCT": params["duty270_pct"],
        "BIAS_SETTLE_NS": params["bias_settle_ns"],
    }
    values.update({f"TRACK_AT_{k}": v for k, v in enumerate(params["track_curve"])})
    values.update({f"CV_AT_{k}": v for k, v in enumerate(params["cv_table"])})
    text = ", ".join(f".{name}({value:.9g})" for name, value in values.items())
    if params.get("icp_codes"):
        text += ", " + icp_arrays(params)
    return text


def icp_arrays(params):
    """The model's up and down current of every code, at vmid."""
    return ", ".join(f".{name}('{{" + ", ".join(f"{v:.9g}" for v in code_currents(params, direction)) + "})"
                     for name, direction in (("ICP_UP_A", "up"), ("ICP_DN_A", "down")))


def build_model(folder, params, top="model_bench", sources=None):
    """Verilator build of a model bench at the corner's parameters. The default is the model with
    the logic; other tops name their own sources."""
    folder = Path(folder)
    (folder / "model_parameters.svh").write_text(
        "// generated by scripts/model_bench.py from the block runs of this corner\n"
        f"`define MODEL_PARAMETERS {sv_parameters(params)}\n")
    build = folder / "model_obj"
    shutil.rmtree(build, ignore_errors=True)
    if sources is None:
        sources = ([ROOT / "model" / "model_bench.sv", ROOT / "model" / "ambraq_model.sv",
                    ROOT / "model" / "ambraq_checks.sv"] + sorted((ROOT / "rtl").glob("ambraq_*.sv")))
    sources = [str(folder / "model_parameters.svh")] + [str(p) for p in sources]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1",
               "--top-module", top, f"-I{ROOT / 'rtl'}", "-Mdir", str(build)] + sources
    with open(folder / f"{top}_build.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise MeasureError(f"verilator failed ({done.returncode}); see {folder / f'{top}_build.log'}")
    return build / f"V{top}"


def run_model(binary, folder, scenario, ratio_code, temp):
    name = f"model_{scenario}_{RATIOS[ratio_code]}"
    with open(Path(folder) / f"{name}.log", "w") as log:
        done = subprocess.run([str(binary), f"+scenario={scenario}", f"+ratio={ratio_code}", f"+temp={temp:g}"],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    output = (Path(folder) / f"{name}.log").read_text()
    if done.returncode:
        raise MeasureError(f"model run {name} failed ({done.returncode}); see {name}.log")
    values = {}
    for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", output):
        try:
            values[key] = float(value)
        except ValueError:
            raise MeasureError(f"model run {name}: {key} = {value} is not a number")
    values["no_lock"] = "no lock within" in output
    values["errors"] = len(re.findall(r"(?m)^%Error|^ERROR|\$error|ambraq_(model|checks):", output))
    return values


# Main

def temperatures(corner_temp):
    others = [t for t in blocks.EXTREME_TEMPS if t != corner_temp]
    return [corner_temp] + others


def measure_blocks(folder, vdd, temp, codes=None, far=True):
    """Block runs at the corner and the model's parameters from them, also kept in
    model_parameters.json. The cp is measured at the given codes, by default every code of the
    Icp table, and at code 32. With far False the ring runs at the other temperatures and the
    stage chain are left out: the model's temperature terms then stay zero and ring_from_stage is
    not computed, which suits a model run held at the corner's own temperature. Returns the
    parameters, the swept bands, the stage run and CPU seconds."""
    fractions = window_fractions()
    if codes is None:
        codes = sorted(set(read_icp_table().values()))
    cpu = {}
    ring = blocks.ring_run(folder, vdd, temp, True, fractions)
    cpu["ring"] = ring["cpu"]
    others = {}
    for other in temperatures(temp)[1:] if far else []:
        others[other] = blocks.ring_run(folder, vdd, other, False, fractions)
        cpu[f"ring_{other:g}"] = others[other]["cpu"]
    track_hz = blocks.hold_frequency(ring, "track_off")
    stage = blocks.stage_run(folder, vdd, fractions["vmid"] * vdd, track_hz, temperatures(temp))
    if far:
        chain = blocks.chain_run(folder, vdd, fractions["vmid"] * vdd, temp, ring["swing"],
                                 {band: stage[f"f45_{band}"] for band in blocks.RING_BANDS})
        stage.update({key: value for key, value in chain.items() if key != "cpu"})
        cpu["chain"] = chain["cpu"]
    cp = blocks.cp_run(folder, vdd, fractions, codes)
    pfd = blocks.pfd_run(folder, vdd)
    cpu.update(stage=stage["cpu"], cp=cp["cpu"], pfd=pfd["cpu"])

    params, sweeps = fit_parameters(vdd, temp, fractions, ring, others, stage, cp, pfd)
    params["kvco_edge_ratio"] = kvco_edge_ratio(sweeps, vdd, fractions)
    params["model_error_pct"] = model_error_pct(params, sweeps)
    stored = {key: value for key, value in params.items()}
    stored["stage"] = {key: value for key, value in stage.items() if key not in ("track_ramp",)}
    stored["ring_swing"] = ring["swing"]
    stored["temp"] = temp
    stored["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    (Path(folder) / "model_parameters.json").write_text(json.dumps(stored, indent=1, default=float) + "\n")
    return params, sweeps, stage, cpu


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    table = read_icp_table()
    params, sweeps, stage, cpu = measure_blocks(folder, vdd, temp)

    # linearised loop
    cases = loop_cases(params, table)
    low, high, margin = loop.worst(cases)

    # model runs
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    binary = build_model(folder, params)
    lock_times, losses, errors = [], [], 0
    ramp_error, ramp_period = 0.0, 0.0
    for code, ratio in enumerate(RATIOS):
        lock = run_model(binary, folder, "lock", code, temp)
        if lock["no_lock"] or "lock_time_us" not in lock:
            raise MeasureError(f"the model did not lock at N = {ratio}; see model_lock_{ratio}.log")
        lock_times.append(lock["lock_time_us"])
        ramp = run_model(binary, folder, "ramp", code, temp)
        if ramp["no_lock"] or "ramp_lol" not in ramp:
            raise MeasureError(f"the ramp run at N = {ratio} did not lock or finish; see model_ramp_{ratio}.log")
        losses.append(ramp["ramp_lol"] + ramp["ramp_slips"])
        ramp_error = max(ramp_error, ramp["ramp_error_ps"])
        ramp_period = max(ramp_period, ramp["ramp_period_ps"])
        errors += lock["errors"] + ramp["errors"] + lock["assert_errors"] + ramp["assert_errors"]
        print(f"model: N = {ratio}: lock {lock['lock_time_us']:.3f} us in band {lock['band']:.0f}, "
              f"ramp {ramp['ramp_lol']:.0f} lol and {ramp['ramp_slips']:.0f} slips, cal_fail {ramp['cal_fail']:.0f}")
    track = run_model(binary, folder, "track", 2, temp)
    if track["no_lock"] or "track_step_error_ps" not in track:
        raise MeasureError("the tracking-step run did not lock or finish; see model_track_12.log")
    if abs(track.get("track_band_step", 0)) != 1:
        raise MeasureError(f"the tracking-step run stepped the band by {track.get('track_band_step')}, "
                           "not by one; see model_track_12.log")
    errors += track["errors"] + track["assert_errors"]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu["model"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    # report
    for case in (low, high, margin):
        print(f"model: N = {case['ratio']} band {case['band']} at {case['point']}: code {case['code']} "
              f"({case['icp'] * 1e6:.2f} uA), "
              f"Kvco {case['kvco'] * 1e-6:.1f} MHz/V, crossover {case['crossover_hz'] * 1e-6:.3f} MHz, "
              f"bandwidth {case['bandwidth_hz'] * 1e-6:.3f} MHz, margin {case['margin_deg']:.1f} deg")
    print("model: CPU seconds " + ", ".join(f"{key} {value:.1f}" for key, value in cpu.items()))
    figures = [
        ("lock_time_us", max(lock_times)),
        ("ramp_lock_losses", max(losses)),
        ("bandwidth_min_mhz", low["bandwidth_hz"] * 1e-6),
        ("bandwidth_max_mhz", high["bandwidth_hz"] * 1e-6),
        ("phase_margin_min_deg", margin["margin_deg"]),
        ("kvco_edge_ratio", params["kvco_edge_ratio"]),
        ("ring_from_stage_pct", params["ring_from_stage_pct"]),
        ("ring_from_stage_ac_pct", params["ring_from_stage_ac_pct"]),
        ("ring_from_stage_sine_pct", params["ring_from_stage_sine_pct"]),
        ("ring_model_error_pct", params["model_error_pct"]),
        ("cv_fit_rms_ff", params["fit_rms_ff"]),
        ("track_step_error_ps", track["track_step_error_ps"]),
        ("track_step_period_ps", track["track_step_period_ps"]),
        ("ramp_error_ps", ramp_error),
        ("ramp_period_ps", ramp_period),
        ("model_errors", errors),
    ]
    for point in POINTS:
        gains = [case["relative_gain"] for case in cases if case["point"] == point]
        figures.append((f"loop_gain_{point}_min", min(gains)))
        figures.append((f"loop_gain_{point}_max", max(gains)))
    figures += [("icp_lsb_ua", params["icp_lsb"] * 1e6), ("icp_mismatch_pct", 100 * params["icp_mismatch_window"]),
                ("icp_code_error_pct", code_error_pct(params, sorted(set(table.values())))),
                ("pfd_reset_ps", params["pfd_reset_ps"]), ("cload_vmid_ff", params["cload"]["vmid"] * 1e15),
                ("c2_drawn_ff", params["c2"] * 1e15), ("track_ramp_us", params["track_ramp_us"]),
                ("trim_lsb_pct", params["trim_lsb_pct"]), ("stage_a0", min(stage[f"a0_{b}"] for b in blocks.RING_BANDS))]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, loop.LoopError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
