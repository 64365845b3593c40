#!/usr/bin/env python3
"""Jitter bench: an estimate of random jitter at the corner and ratio from block runs."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jitter_budget as budget  # noqa: E402
import loop_bench  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

REFERENCE_HZ = 50e6
ICP_LSB = 1.25e-6
# filter as drawn; C2 gains the ring's measured vctrl load
FILTER_R = 20e3
FILTER_C1 = 32e-12
FILTER_C2 = 13e-15
# typed in: the reference's phase noise floor at 50 MHz, from the plan
REFERENCE_FLOOR_DBC = -150.0
BAND_LOW = 10e3
BAND_HIGH = 25e6
STAGES = 4

# kick run, in periods of the ring at the ratio's frequency
# 200 steps a period: at 100 the crossings after a kick moved by up to 2 ps with where in the cycle
# it fell, probably through the first-order steps that ngspice takes at the kick's breakpoints
STEPS_A_PERIOD = 200
KICKS = 20
# Each kick lands 1/16 of a cycle after the one before, so kicks of the two signs interleave, and
# the 20 kicks still cover the whole cycle where the ring runs 0.5% off the preset's frequency
KICK_SPACING = 2 + 1 / 16
KICK_START = 12
KICK_SETTLE = 0.75
KICK_CHARGE = 0.6e-15
KICK_WIDTH = 20e-12
KICK_LIMIT_PCT = 3.0
ISF_HARMONICS = 4
LEVEL_A_END = 6
LEVEL_B_AFTER = 4
TAIL = 9
VCTRL_STEP = 0.02

# frozen points and sweeps
POINTS = 12
VBN_STEP = 0.005
SWEEP = "dec 10 1k 1g"
KICK_VECTORS = ("s1p", "s1n", "vcsrc", "i(vctl)", "s4p", "s4n", "vbn")


def vector_list(names):
    return " ".join(name if name.startswith("i(") else f"v({name})" for name in names)


def simulate(folder, name, title, fixture, body):
    return blocks.simulate(folder, name, blocks.deck(title, fixture, body, os.environ["SIGNOFF_HEADER"]))


# Kick run

def kick_plan(period):
    times = [(KICK_START + k * KICK_SPACING) * period for k in range(KICKS)]
    charges = [KICK_CHARGE if k % 2 == 0 else -KICK_CHARGE for k in range(KICKS)]
    end = times[-1] + KICK_SPACING * period
    return np.array(times), np.array(charges), end


def kick_source(times, charges):
    """Triangular current pulses from s1n into s1p, each carrying its charge."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = 2 * charge / KICK_WIDTH
        points += [f"{(time - KICK_WIDTH / 2) * 1e9:.5f}n 0", f"{time * 1e9:.5f}n {peak:.6g}",
                   f"{(time + KICK_WIDTH / 2) * 1e9:.5f}n 0"]
    lines = ["ikick s1n s1p pwl("]
    for k in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[k:k + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def kick_run(folder, preset, period):
    times, charges, end = kick_plan(period)
    stop = end + TAIL * period
    step = period / STEPS_A_PERIOD
    vectors = vector_list(KICK_VECTORS)
    body = (f".param band={preset['band']} vc0={preset['vc0']} dv={VCTRL_STEP} period={period * 1e9:.6f}n\n"
            f".param level_end={LEVEL_A_END * period * 1e9:.5f}n kick_start={(KICK_START - 1) * period * 1e9:.5f}n "
            f"kick_end={end * 1e9:.5f}n\n"
            + kick_source(times, charges)
            + f"\n.control\nset num_threads=1\nsave {vectors}\n"
            f"tran {step * 1e12:.4f}p {stop * 1e9:.4f}n 0 {step * 1e12:.4f}p\nwrdata kick.dat {vectors}\n.endc")
    _, cpu = simulate(folder, "kick", "Ambraq jitter bench: charge kicks on the ring", "jitter_kick.sp", body)
    time, data = measure.read_wrdata(folder / "kick.dat", KICK_VECTORS)
    return {"time": time, "data": data, "kicks": times, "charges": charges, "end": end, "cpu": cpu}


def crossings(time, vd):
    rising = measure.rising_edges(time, vd, threshold=0.0, settle=0.05)
    falling = measure.falling_edges(time, vd, threshold=0.0, settle=0.05)
    both = np.concatenate((rising, falling))
    flags = np.concatenate((np.ones(rising.size, bool), np.zeros(falling.size, bool)))
    order = np.argsort(both)
    return both[order], flags[order], rising


def frozen_points(time, data, rising, before, period):
    """Stage-1 inputs (inp = s4n, inn = s4p) at POINTS equal steps of the last whole cycle before
    `before`, from its rising zero crossing; the bias and the single-ended swing of s1p there."""
    starts = rising[rising < before - period]
    if starts.size == 0:
        raise MeasureError("no whole ring cycle before the first kick")
    start = starts[-1]
    phases = 2 * math.pi * np.arange(POINTS) / POINTS
    at = start + phases / (2 * math.pi) * period
    cycle = (time >= start) & (time <= start + period)
    return {"phases": phases,
            "inp": np.interp(at, time, data["s4n"]), "inn": np.interp(at, time, data["s4p"]),
            "vbn": measure.average(time, data["vbn"], start, start + period),
            "amplitude": 0.5 * float(np.ptp(data["s1p"][cycle]))}


# Frozen stage

def noise_block(output, source, name):
    """A .noise sweep written to NAME.dat as frequency, inoise and onoise. .noise leaves its
    integrated plot current, and the spectrum is the plot before it."""
    return f"noise {output} {source} {SWEEP}\nsetplot previous\nwrdata {name}.dat inoise_spectrum onoise_spectrum"


def stage_run(folder, preset, points, f0):
    lines = [".control", "set num_threads=1"]
    for k in range(POINTS):
        lines += [f"alter vip dc = {points['inp'][k]:.6f}", f"alter vin dc = {points['inn'][k]:.6f}"]
        lines.append(noise_block("v(s1p,s1n)", "ikn", f"stage_{k}"))
        lines += [f"ac lin 1 {f0:.6g} {f0:.6g}", "let z = v(s1p) - v(s1n)",
                  f"let cnode = 2 * imag(1 / z) / (2 * pi * {f0:.6g})", f"echo node_cap_{k} = $&cnode"]
    lines.append(".endc")
    body = (f".param band={preset['band']} vc0={preset['vc0']} vbn0={points['vbn']:.6f}\n" + "\n".join(lines))
    output, cpu = simulate(folder, "stage", "Ambraq jitter bench: ring stage held at points of the cycle",
                           "jitter_stage.sp", body)
    white, flicker, caps = [], [], []
    for k in range(POINTS):
        freq, density = read_noise(folder / f"stage_{k}.dat", "inoise")
        w, a = budget.noise_parts(freq, density, f0)
        white.append(w)
        flicker.append(a)
        caps.append(blocks.printed(output, f"node_cap_{k}"))
    return {"white": np.array(white), "flicker": np.array(flicker), "cap": float(np.mean(caps)), "cpu": cpu}


def read_noise(path, which):
    """PSD (unit^2/Hz) against frequency of one column of a noise_block file."""
    freq, found = measure.read_wrdata(path, ("inoise", "onoise"))
    density = found[which] ** 2
    if np.any(density <= 0):
        raise MeasureError(f"{path}: a {which} density that is not positive")
    return freq, density


# Bias, cp and filter

def blocks_run(folder, preset, code):
    lines = [".control", "set num_threads=1", "op",
             "let vbcp_dc = v(vbcp)", "echo vbcp_dc = $&vbcp_dc", "alter vquiet dc = $&vbcp_dc",
             "op", "let iq = i(vsenseq)", "echo cp_quiet_current = $&iq", "let il = i(vsense)",
             "echo cp_live_current = $&il"]
    lines.append(noise_block("v(icp)", "vsense", "cp_live"))
    lines.append(noise_block("v(icpq)", "vsenseq", "cp_quiet"))
    lines.append(noise_block("v(filt)", "ilpf", "lpf"))
    lines += [f"ac {SWEEP}", "wrdata lpf_z.dat real(v(filt)) imag(v(filt))", ".endc"]
    body = f".param vc0={preset['vc0']} code={code}\n" + "\n".join(lines)
    output, cpu = simulate(folder, "blocks", "Ambraq jitter bench: cp and filter noise", "jitter_blocks.sp", body)
    return {"vbcp": blocks.printed(output, "vbcp_dc"), "cpu": cpu}


def bias_run(folder, preset):
    """.noise on vbn of the bias cell with its load, the ring and its eight buffers at their
    operating point at the preset."""
    body = (f".param band={preset['band']} vc0={preset['vc0']} dv=0\nivbn 0 vbn dc 0 ac 0\n"
            ".control\nset num_threads=1\n" + noise_block("v(vbn)", "ivbn", "bias_vbn") + "\n.endc")
    _, cpu = simulate(folder, "bias", "Ambraq jitter bench: bias noise on vbn with the ring as its load",
                      "jitter_kick.sp", body)
    return {"cpu": cpu}


def filter_noise(folder, offsets, c_load):
    """Noise at vctrl of the filter (V^2/Hz) with the ring's vctrl load across it: the open filter's
    own noise divided by |1 + Z j w C_load|^2, Z the filter's impedance from the same deck."""
    freq, density = read_noise(folder / "lpf.dat", "onoise")
    zfreq, parts = measure.read_wrdata(folder / "lpf_z.dat", ("real", "imag"))
    if not np.allclose(zfreq, freq, rtol=1e-6):
        raise MeasureError("the filter's noise and impedance sweeps differ")
    z = parts["real"] + 1j * parts["imag"]
    loaded = density / np.abs(1 + z * 2j * math.pi * freq * c_load) ** 2
    return np.exp(np.interp(np.log(offsets), np.log(freq), np.log(loaded)))


def at_offsets(path, which, offsets):
    freq, density = read_noise(path, which)
    return np.exp(np.interp(np.log(offsets), np.log(freq), np.log(density)))


# df/dvbn

def vbn_run(folder, preset, period, vbn):
    """The ring at vc0 with vbn forced VBN_STEP under and over the bias cell's level, for df/dvbn."""
    step = period / 50
    t_step = 8 * period
    stop = 18 * period
    body = (f".param band={preset['band']} vc0={preset['vc0']} dv=0 period={period * 1e9:.6f}n\n"
            f".param level_end={LEVEL_A_END * period * 1e9:.5f}n kick_start={20 * period * 1e9:.5f}n "
            f"kick_end={40 * period * 1e9:.5f}n\n"
            f"vforce vbn 0 pwl(0 {vbn - VBN_STEP:.6f} {t_step * 1e9:.5f}n {vbn - VBN_STEP:.6f} "
            f"{(t_step + 2 * period) * 1e9:.5f}n {vbn + VBN_STEP:.6f})\n"
            f".control\nset num_threads=1\nsave v(s1p) v(s1n) v(vbn)\n"
            f"tran {step * 1e12:.4f}p {stop * 1e9:.4f}n 0 {step * 1e12:.4f}p\nwrdata vbn.dat v(s1p) v(s1n) v(vbn)\n.endc")
    _, cpu = simulate(folder, "vbn", "Ambraq jitter bench: ring frequency against vbn", "jitter_kick.sp", body)
    time, data = measure.read_wrdata(folder / "vbn.dat", ("s1p", "s1n", "vbn"))
    edges = measure.rising_edges(time, data["s1p"] - data["s1n"], threshold=0.0, settle=0.05)
    levels = []
    for low, high in ((t_step - 5 * period, t_step), (t_step + 4 * period, stop)):
        inside = edges[(edges >= low) & (edges <= high)]
        if inside.size < 4:
            raise MeasureError(f"{inside.size} ring edges at one vbn level, four needed")
        levels.append(((inside.size - 1) / (inside[-1] - inside[0]),
                       measure.average(time, data["vbn"], inside[0], inside[-1])))
    (f_low, v_low), (f_high, v_high) = levels
    return {"sensitivity": (f_high - f_low) / (v_high - v_low), "cpu": cpu}


# Figures

def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_RATIO", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    ratio = int(float(os.environ["SIGNOFF_RATIO"]))
    preset = loop_bench.preset("jitter", os.environ["SIGNOFF_CORNER"], ratio)
    code = model_bench.read_icp_table()[(int(preset["band"]), ratio)]
    if code != int(preset["icp"]):
        raise MeasureError(f"preset code {preset['icp']} differs from the Icp table's {code} in band {preset['band']}")
    carrier = ratio * REFERENCE_HZ
    period = 1 / carrier
    cpu = {}

    # impulse sensitivity
    kick = kick_run(folder, preset, period)
    cpu["kick"] = kick["cpu"]
    time, data = kick["time"], kick["data"]
    edges, rising_flags, rising = crossings(time, data["s1p"] - data["s1n"])
    start = kick["kicks"][0] - 2.5 * period
    kept = (edges > start - period) & (edges < kick["end"] + period)
    shifts, half, residual = budget.kick_shifts(edges[kept], rising_flags[kept], kick["kicks"], KICK_SETTLE * period,
                                                KICK_WIDTH, start, kick["end"], drift=3)
    ring_period = 2 * half
    phases = budget.kick_phases(kick["kicks"], rising, ring_period)
    points = frozen_points(time, data, rising, kick["kicks"][0], ring_period)
    fit = measure.oscillator_fit(time, data["s1p"] - data["s1n"], data["vcsrc"], data["i(vctl)"],
                                 level_a_end=LEVEL_A_END * period, level_b_start=kick["end"] + LEVEL_B_AFTER * period)

    # device noise at the frozen points
    stage = stage_run(folder, preset, points, 1 / ring_period)
    cpu["stage"] = stage["cpu"]
    q_max = stage["cap"] * points["amplitude"]
    gamma = budget.isf_samples(shifts, kick["charges"], ring_period, q_max)
    series = budget.fourier_fit(phases, gamma, ISF_HARMONICS)
    gamma_rms = budget.fourier_rms(series)
    sign_error = budget.sign_difference(phases, gamma, kick["charges"] > 0, ISF_HARMONICS)
    kick_pct = 100 * KICK_CHARGE / q_max
    if kick_pct > KICK_LIMIT_PCT:
        raise MeasureError(f"kicks of {kick_pct:.2f}% of q_max, over the {KICK_LIMIT_PCT}% kept for a linear response")

    blocks_out = blocks_run(folder, preset, code)
    cpu["blocks"] = blocks_out["cpu"]
    cpu["bias"] = bias_run(folder, preset)["cpu"]
    pfd = blocks.pfd_run(folder, float(os.environ.get("SIGNOFF_VDD", "1.2")))
    cpu["pfd"] = pfd["cpu"]
    vbn = vbn_run(folder, preset, period, points["vbn"])
    cpu["vbn"] = vbn["cpu"]

    # sources at the output
    offsets = np.exp(np.linspace(math.log(1e3), math.log(1e8), 501))
    icp = code * ICP_LSB
    gain = budget.open_loop(offsets, icp, fit["kvco"], ratio, FILTER_R, FILTER_C1, FILTER_C2 + fit["cvctrl"], REFERENCE_HZ)
    ring_l = budget.ring_phase_noise(offsets, budget.fourier_value(series, points["phases"]), stage["white"],
                                     stage["flicker"], q_max, STAGES)
    duty = min(pfd["up_ps"], pfd["dn_ps"]) * 1e-12 * REFERENCE_HZ
    cp_white, cp_flicker = budget.noise_parts(*read_noise(folder / "cp_quiet.dat", "onoise"), 1e8)
    live_white, live_flicker = budget.noise_parts(*read_noise(folder / "cp_live.dat", "onoise"), 1e8)
    vbcp_white, vbcp_flicker = max(live_white - cp_white, 0.0), max(live_flicker - cp_flicker, 0.0)
    sources = {
        "ring": budget.ring_source(ring_l, gain),
        "cp": budget.cp_source(offsets, cp_white, cp_flicker, duty, icp, gain, ratio),
        "lpf": budget.vctrl_source(offsets, filter_noise(folder, offsets, fit["cvctrl"]), fit["kvco"], gain),
        "bias": (budget.vctrl_source(offsets, at_offsets(folder / "bias_vbn.dat", "onoise", offsets),
                                     vbn["sensitivity"], gain)
                 + budget.cp_source(offsets, vbcp_white, vbcp_flicker, duty, icp, gain, ratio)),
        "ref": budget.reference_source(REFERENCE_FLOOR_DBC, gain, ratio),
    }
    jitter = {name: budget.rms_jitter(offsets, s_phi, carrier, BAND_LOW, BAND_HIGH) for name, s_phi in sources.items()}
    total = budget.rss(list(jitter.values()))

    # plot data: L by source (dBc/Hz), free-running ring beside them
    table = np.column_stack([offsets, 10 * np.log10(ring_l)]
                            + [10 * np.log10(sources[name] / 2) for name in sources]
                            + [10 * np.log10(sum(sources.values()) / 2)])
    header = "offset_hz ring_free " + " ".join(sources) + " total"
    np.savetxt(folder / "phase_noise.dat", table, fmt="%.6e",
               header=f"estimate at {os.environ['SIGNOFF_CORNER']}, N = {ratio}, L in dBc/Hz\n{header}")

    print(f"jitter: an estimate from the ring's impulse sensitivity (charge kicks) and .noise at "
          f"{POINTS} frozen points of the cycle, not a noisy transient")
    print(f"jitter: N = {ratio}, band {preset['band']}, vc0 {preset['vc0']} V, code {code}, ring "
          f"{1e-6 / ring_period:.2f} MHz, Kvco {fit['kvco'] * 1e-6:.1f} MHz/V, vctrl load {fit['cvctrl'] * 1e15:.0f} fF, "
          f"df/dvbn {vbn['sensitivity'] * 1e-6:.1f} MHz/V, cp on {duty * 100:.2f}% of the cycle")
    print(f"jitter: kicks {KICKS} of {KICK_CHARGE * 1e15:.2f} fC, residual {residual * 1e12:.3f} ps, "
          f"Gamma mean {series[0]:.4f}, both signs differ by {100 * sign_error:.1f}% of Gamma_rms")
    print("jitter: CPU seconds " + ", ".join(f"{key} {value:.1f}" for key, value in cpu.items()))
    ring_1m = float(np.interp(math.log(1e6), np.log(offsets), 10 * np.log10(ring_l)))
    figures = [(f"{name}_ps", value * 1e12) for name, value in jitter.items()]
    figures += [("rms_ps", total * 1e12), ("ring_l_1mhz_dbc", ring_1m), ("gamma_rms", gamma_rms),
                ("gamma_mean", float(series[0])), ("kick_pct", kick_pct), ("isf_sign_error_pct", 100 * sign_error),
                ("q_max_fc", q_max * 1e15), ("kvco_mhz_per_v", fit["kvco"] * 1e-6)]
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.command_line("jitter_bench", lambda arguments: main(), (MeasureError, budget.BudgetError, OSError))
