"""Block runs of the model bench at the corner, and the fits that turn them into model parameters.

Each run is a short ngspice deck that includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The fits take
arrays, so that the tests can feed them signals with known answers.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

RAMP_MARGIN = 0.04
RING_BANDS = (0, 7, 15)
TRIM_TEST_CODE = 16
EXTREME_TEMPS = (-40.0, 125.0)
TRACK_EDGE = 1.0001e-6
FAST_EDGE = 45.0001e-6


# Decks

def header(folder, temp=None):
    """The corner's header, with its temperature replaced where asked."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is None:
        return os.environ["SIGNOFF_HEADER"]
    text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text)
    if count != 1:
        raise MeasureError("the corner header has no single .temp line")
    path = Path(folder) / f"header_{temp:g}.spice"
    path.write_text(text)
    return str(path)


def ring_net(stage, net):
    """Name of a net inside one stage of the ring instance xring: the extracted ring is flat and
    joins the levels with an underscore (x2_tg), the schematic keeps them (x2.tg)."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    flat = re.search(rf"(?m)^\S+\s.*\bx{stage}_{net}\b", text) is not None
    return f"xring.x{stage}_{net}" if flat else f"xring.x{stage}.{net}"


def deck(title, fixture, body, header_path):
    """Title, header, netlist, the fixture with its includes made absolute, then body."""
    lines = []
    if fixture:
        text = (ROOT / "benches" / fixture).read_text().split("\n")[1:]
        for line in text:
            line = re.sub(r"^\.include\s+(\S+)",
                          lambda m: f".include {(ROOT / 'benches' / m[1]).resolve()}", line)
            if line.strip().lower() != ".end":
                lines.append(line)
    return (f"{title}\n.include {header_path}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            + "\n".join(lines) + "\n" + body + "\n.end\n")


def simulate(folder, name, text):
    """Run one deck; any ngspice error fails the bench. Returns the log and the CPU seconds."""
    folder = Path(folder)
    run = folder / f"{name}.sp"
    run.write_text(text)
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # stderr apart: its notes, written unbuffered, could land in the middle of a printed figure
    with open(log, "w") as stream, open(notes, "w") as side:
        done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=stream, stderr=side)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = log.read_text(errors="replace")
    errors = [line for line in (output + "\n" + notes.read_text(errors="replace")).split("\n")
              if re.match(r"\s*(Error|ERROR)\b|.*(aborted|Timestep too small)", line)]
    if done.returncode or errors:
        raise MeasureError(f"ngspice failed on {name} ({done.returncode}): {errors[:3]}; see {log}")
    return output, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def printed(output, name):
    """Value of a `name = number` line that the deck printed; a missing or garbled one fails."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", output)
    if not found:
        raise MeasureError(f"the deck printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v:.5g}" for t, v in points) + ")"


# Ring schedule

class Schedule:
    """Piecewise-linear sources of band, vctrl, track and fast, built segment by segment."""

    def __init__(self, vdd, band, vctrl):
        self.vdd = vdd
        self.time = 0.0
        self.band = [(0.0, band)]
        self.vctrl = [(0.0, vctrl)]
        self.track = [(0.0, 0.0)]
        self.fast = [(0.0, 0.0)]
        self.ramps = []
        self.holds = []
        self.sweeps = []

    def _step(self, series, value, edge=50e-12):
        if series[-1][1] != value:
            series.append((self.time, series[-1][1]))
            series.append((self.time + edge, value))

    def hold(self, duration, label=None):
        start = self.time
        self.time += duration
        if label:
            self.holds.append((label, start, self.time))

    def set_band(self, band):
        self._step(self.band, band)

    def set_track(self, track, fast):
        self._step(self.track, track * self.vdd)
        self._step(self.fast, fast * self.vdd)

    def ramp(self, band, end, duration):
        start = self.time
        if self.vctrl[-1][0] < self.time:
            self.vctrl.append((self.time, self.vctrl[-1][1]))
        self.time += duration
        self.vctrl.append((self.time, end))
        self.ramps.append((band, start, self.time))

    def sweep(self, band, end, settle=0.0):
        """Band set, `settle` for the ring to follow, a lead at the start level, the ramp to `end`
        and a tail there. Periods wholly between the end of the settle and the end of the tail
        belong to the sweep."""
        self.set_band(band)
        self.hold(settle)
        valid = self.time
        self.hold(SWEEP_LEAD_CYCLES / SLOWEST_HZ[band])
        self.ramp(band, end, SWEEP_CYCLES / SLOWEST_HZ[band])
        self.hold(SWEEP_TAIL)
        self.sweeps.append((band, valid, self.time))

    def sources(self):
        lines = []
        end = self.time + 1e-9
        for bit in range(4):
            points = [(t, ((int(b) >> bit) & 1) * self.vdd) for t, b in self.band]
            lines.append(f"vb{bit} band{bit} 0 {pwl(points + [(end, points[-1][1])])}")
        lines.append(f"vctl vcsrc 0 {pwl(self.vctrl + [(end, self.vctrl[-1][1])])}")
        lines.append(f"vtrack track 0 {pwl(self.track + [(end, self.track[-1][1])])}")
        lines.append(f"vfast fast 0 {pwl(self.fast + [(end, self.fast[-1][1])])}")
        return "\n".join(lines)


# Each sweep's ramp lasts SWEEP_CYCLES periods of its band at the slowest frequency any corner
# gives over the window (ss at 125 C: 603, 362 and 245 MHz in bands 0, 7 and 15, less 10%), so
# that a 50 mV span of vctrl holds about eight periods.
SLOWEST_HZ = {0: 540e6, 7: 330e6, 15: 220e6}
SWEEP_CYCLES = 24
SWEEP_LEAD_CYCLES = 2
SWEEP_SETTLE = 3e-9
SWEEP_TAIL = 1e-9
START_UP = 4e-9


def ring_schedule(vdd, fractions, full=True):
    """Full: bands 0, 7 and 15 each swept over the window with RAMP_MARGIN to spare, and the
    tracking unit switched on at vmid in band 7. Reduced (the other temperatures): band 0 swept,
    band 15 held at vmid."""
    lo = fractions["vlo"] * vdd - RAMP_MARGIN
    hi = fractions["vhi"] * vdd + RAMP_MARGIN
    mid = fractions["vmid"] * vdd
    plan = Schedule(vdd, 0, lo)
    plan.hold(START_UP)
    plan.sweep(0, hi)
    if full:
        plan.sweep(7, lo, SWEEP_SETTLE)
        plan.ramp(None, mid, 1e-9)
        plan.hold(10e-9, "track_off")
        plan.set_track(1, 1)
        plan.hold(12e-9, "track_on")
        plan.set_track(0, 1)
        plan.ramp(None, lo, 1e-9)
        plan.sweep(15, hi, SWEEP_SETTLE)
    else:
        plan.ramp(None, mid, 1e-9)
        plan.set_band(15)
        plan.hold(6e-9)
        plan.hold(24e-9, "band15_mid")
    return plan


# Ring fits

def periods(time, vd, vctrl, current):
    """A period from every zero crossing of vd to the next crossing of the same sense, so two a
    cycle: mid time, frequency, average vctrl, and the vctrl load from the charge delivered over
    it, where vctrl moved."""
    time = np.asarray(time, dtype=float)
    rising = measure.rising_edges(time, vd, threshold=0.0, settle=0.02)
    falling = measure.falling_edges(time, vd, threshold=0.0, settle=0.02)
    if rising.size < 3 or falling.size < 3:
        raise MeasureError(f"{rising.size} rising ring edges, the ring did not run")
    delivered = -np.asarray(current, dtype=float)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(time))))
    spans = [(a, b) for edges in (rising, falling) for a, b in zip(edges[:-1], edges[1:])]
    spans.sort()
    rows = []
    for a, b in spans:
        v_avg = measure.average(time, vctrl, a, b)
        dv = float(np.interp(b, time, vctrl) - np.interp(a, time, vctrl))
        dq = float(np.interp(b, time, charge) - np.interp(a, time, charge))
        rows.append((0.5 * (a + b), 1.0 / (b - a), v_avg, dq / dv if abs(dv) > 2e-3 else math.nan))
    return np.array(rows)


def in_window(rows, start, end, skip=4):
    """Periods centred inside [start, end], less the first `skip` (two a cycle) after a change."""
    kept = rows[(rows[:, 0] > start) & (rows[:, 0] < end)]
    return kept[skip:]


def capacitance(freq, resistance):
    return 1.0 / (2 * math.pi * resistance * np.asarray(freq, dtype=float))


def local_line(x, y, at, half_width, least=None, widest=None):
    """Value and slope at `at` of a parabola through the points within half_width of it. Where
    the sweep is sparse the span widens to take in the `least` nearest points, up to `widest`;
    the points must lie on both sides of `at`."""
    least = LOCAL_POINTS if least is None else least
    widest = LOCAL_WIDEST if widest is None else widest
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"sweep of {x.shape} vctrl and {y.shape} values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("sweep with a value that is not a finite number")
    distance = np.abs(x - at)
    if x.size < least:
        raise MeasureError(f"{x.size} points in the sweep, {least} needed for a fit at {at:.3f} V")
    width = max(half_width, float(np.sort(distance)[least - 1]))
    if width > widest:
        inside = np.count_nonzero(distance <= widest)
        raise MeasureError(f"{inside} points within {widest * 1e3:.0f} mV of {at:.3f} V, {least} needed")
    near = distance <= width
    below = np.count_nonzero(near & (x < at - 0.2 * width))
    above = np.count_nonzero(near & (x > at + 0.2 * width))
    if below < 2 or above < 2:
        raise MeasureError(f"{below} points below and {above} above {at:.3f} V within "
                           f"{width * 1e3:.0f} mV; the sweep does not straddle it")
    _, slope, value = np.polyfit(x[near] - at, y[near], 2)
    return float(value), float(slope)


CV_POINTS = 13
LOCAL_WIDTH = 0.05
LOCAL_POINTS = 7
LOCAL_WIDEST = 0.08


def varactor_table(sweeps, resistance, vmid, start, stop):
    """Capacitance model from swept bands, {band: (vctrl, freq)}.

    C(band, v) = C0 + band Cu + Cv(v), Cv a table of CV_POINTS values from start to stop with
    Cv(vmid) = 0. Each band's value at vmid gives C0 and Cu; Cv comes from every band with its own
    value at vmid taken off, a local straight line at each table point.
    """
    if len(sweeps) < 2:
        raise MeasureError("the capacitance fit needs two or more bands")
    at_mid, xs, cs = {}, [], []
    for band, (vctrl, freq) in sweeps.items():
        vctrl = np.asarray(vctrl, dtype=float)
        if vctrl.size < 8:
            raise MeasureError(f"band {band}: {vctrl.size} periods in its sweep, too few")
        c = capacitance(freq, resistance)
        at_mid[band] = local_line(vctrl, c, vmid, LOCAL_WIDTH)[0]
        xs.append(vctrl)
        cs.append(c - at_mid[band])
    bands = np.array(sorted(at_mid), dtype=float)
    values = np.array([at_mid[int(b)] for b in bands])
    cu, c0 = np.polyfit(bands, values, 1)
    if cu <= 0:
        raise MeasureError(f"bank unit of {cu * 1e15:.2f} fF: frequency does not fall with band")
    x, c = np.concatenate(xs), np.concatenate(cs)
    grid = np.linspace(start, stop, CV_POINTS)
    table = np.array([local_line(x, c, g, LOCAL_WIDTH)[0] for g in grid])
    table -= np.interp(vmid, grid, table)
    residual = c - np.interp(x, grid, table)
    return {"c0": float(c0), "cu": float(cu), "cv_start": float(start), "cv_step": float(grid[1] - grid[0]),
            "cv_table": [float(v) for v in table], "cv_rms": float(np.sqrt(np.mean(residual ** 2))),
            "band_mid": {int(b): float(v) for b, v in zip(bands, values)}}


def duty(time, value, threshold):
    """Average duty in percent over whole periods."""
    rising = measure.rising_edges(time, value, threshold=threshold, settle=0.0)
    falling = measure.falling_edges(time, value, threshold=threshold, settle=0.0)
    if rising.size < 3:
        raise MeasureError(f"{rising.size} rising edges, too few for a duty")
    first, last = rising[0], rising[-1]
    highs = []
    for a, b in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > a) & (falling < b)]
        if fall.size != 1:
            raise MeasureError("a period without exactly one falling edge")
        highs.append(fall[0] - a)
    return 100.0 * sum(highs) / (last - first)


def trim_lsb(duty_plain_sum, duty_trimmed_sum, code=TRIM_TEST_CODE):
    """Each pair of complementary buffers sums to 100% plus twice the buffer's own offset, so the
    trimmed pair's sum less the plain pair's is twice code LSB."""
    lsb = (duty_trimmed_sum - duty_plain_sum) / (2 * code)
    if lsb <= 0:
        raise MeasureError(f"trim LSB of {lsb:.4f}%: a positive code must raise the duty")
    return lsb


# Runs

RING_VECTORS = ("s1p", "s1n", "vctrl", "i(vctl)", "ph0", "ph90", "ph180", "ph270", "dummy4p", "dummy4n")


def ring_run(folder, vdd, temp, full, fractions):
    """Tuning sweeps of the ring at one temperature. Returns the periods and, for the full run,
    the duty sums of the plain and trimmed buffer pairs."""
    plan = ring_schedule(vdd, fractions, full)
    name = f"ring_{temp:g}"
    vectors = " ".join(f"v({v})" if not v.startswith("i(") else v for v in RING_VECTORS)
    # 50 steps a period at the fastest band-0 frequency any corner reaches
    # The DC current into the vctrl source at the start is the ring's leakage off vctrl: the
    # extracted ring puts the varactors' n-well on vctrl as junction area against the substrate.
    body = plan.sources() + (f"\n.control\nset num_threads=1\nsave {vectors}\n"
                             "op\nlet leak = i(vctl)\necho ring_leak = $&leak\n"
                             f"tran 20p {plan.time * 1e9:.3f}n 0 20p\nwrdata {name}.dat {vectors}\n.endc")
    output, cpu = simulate(folder, name, deck(f"Ambraq model bench: ring sweeps at {temp:g} C",
                                               "model_ring.sp", body, header(folder, temp)))
    time, data = measure.read_wrdata(Path(folder) / f"{name}.dat", RING_VECTORS)
    rows = periods(time, data["s1p"] - data["s1n"], data["vctrl"], data["i(vctl)"])
    result = {"plan": plan, "rows": rows, "cpu": cpu, "leak": printed(output, "ring_leak")}
    if full:
        # the last band-15 sweep: buffers at trim 0 on s1, +16 on s4
        band, start, end = plan.ramps[-1]
        inside = (time > start + 0.3 * (end - start)) & (time < end)
        half = 0.5 * vdd
        plain = duty(time[inside], data["ph0"][inside], half) + duty(time[inside], data["ph180"][inside], half)
        trimmed = duty(time[inside], data["dummy4p"][inside], half) + duty(time[inside], data["dummy4n"][inside], half)
        for phase in ("0", "90", "180", "270"):
            result[f"duty_ph{phase}"] = duty(time[inside], data[f"ph{phase}"][inside], half)
        result["duty_plain_sum"] = plain
        result["duty_trimmed_sum"] = trimmed
        # swing and common mode of s1 where each swept band passes vmid
        vmid = fractions["vmid"] * vdd
        result["swing"] = {band: ring_swing(time, data["s1p"], data["s1n"], data["vctrl"], (start, end), vmid)
                           for band, start, end in plan.ramps if band in RING_BANDS}
    return result


def sweeps_of(result, least=None):
    """{band: (vctrl, freq)} of each sweep, from the periods that lie wholly inside it."""
    least = 2 * SWEEP_CYCLES if least is None else least
    rows = result["rows"]
    sweeps = {}
    for band, start, end in result["plan"].sweeps:
        half = 0.5 / rows[:, 1]
        kept = rows[(rows[:, 0] - half >= start) & (rows[:, 0] + half <= end)]
        if kept.shape[0] < least:
            raise MeasureError(f"band {band}: {kept.shape[0]} periods in its sweep, {least} needed")
        sweeps[band] = (kept[:, 2], kept[:, 1])
    return sweeps


def fundamental(time, value, start, end, cycles):
    """Complex amplitude of the fundamental of a sampled signal over [start, end], which holds
    exactly `cycles` periods; its magnitude is the sine's amplitude, its angle the sine's phase
    against a cosine that starts at `start`."""
    if not end > start or cycles < 1:
        raise MeasureError(f"no whole period between {start:g} and {end:g} s")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[0] > start or time[-1] < end:
        raise MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold {start:g} to {end:g} s")
    grid = start + (end - start) * np.arange(256 * cycles) / (256 * cycles)
    samples = np.interp(grid, time, value)
    phase = 2 * math.pi * cycles * (grid - start) / (end - start)
    return complex(2 * np.mean(samples * np.exp(-1j * phase)))


def ring_swing(time, vp, vn, vctrl, span, at, width=0.025):
    """Amplitude of the fundamental of vp - vn, its peak and the common mode of vp and vn, over
    the whole periods within [span] while vctrl lies within `width` of `at`."""
    time = np.asarray(time, dtype=float)
    vd = np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)
    near = (time >= span[0]) & (time <= span[1]) & (np.abs(np.asarray(vctrl, dtype=float) - at) <= width)
    if np.count_nonzero(near) < 2:
        raise MeasureError(f"vctrl does not pass {at:.3f} V within the span")
    first, last = time[near][0], time[near][-1]
    edges = measure.rising_edges(time, vd, threshold=0.0, settle=0.0)
    edges = edges[(edges >= first) & (edges <= last)]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising edges of the ring near {at:.3f} V, two needed")
    start, end = float(edges[0]), float(edges[-1])
    amplitude = abs(fundamental(time, vd, start, end, edges.size - 1))
    inside = (time >= start) & (time <= end)
    common = measure.average(time, 0.5 * (np.asarray(vp) + np.asarray(vn)), start, end)
    return {"amplitude": amplitude, "peak": float(np.max(np.abs(vd[inside]))), "common": float(common)}


def loads_of(result, vdd, fractions):
    """vctrl load of the ring at vlo, vmid and vhi, from the band-7 sweep (the middle band)."""
    for band, start, end in result["plan"].ramps:
        if band == 7:
            rows = in_window(result["rows"], start, end, skip=2)
            rows = rows[np.isfinite(rows[:, 3])]
            if rows.shape[0] < 6:
                raise MeasureError("too few periods with a vctrl step for the vctrl load")
            coeffs = np.polyfit(rows[:, 2], rows[:, 3], 2)
            return {point: float(np.polyval(coeffs, fractions[point] * vdd)) for point in ("vlo", "vmid", "vhi")}
    raise MeasureError("no band-7 sweep for the vctrl load")


def hold_frequency(result, label):
    for name, start, end in result["plan"].holds:
        if name == label:
            rows = in_window(result["rows"], start, end)
            if rows.shape[0] < 2:
                raise MeasureError(f"{rows.shape[0]} periods in the {label} hold")
            return float(np.mean(rows[:, 1]))
    raise MeasureError(f"no {label} hold in the ring run")


def stage_run(folder, vdd, vmid, track_hz, temps):
    """Load resistance (the off output's impedance) at each temperature, gain and 45-degree frequency
    in bands 0, 7 and 15 at vmid, the tracking unit's node capacitance against its gate, and the
    gate's starved ramp."""
    bands = "".join(
        f"alter vb0 dc = {(b & 1) * vdd}\nalter vb1 dc = {(b >> 1 & 1) * vdd}\n"
        f"alter vb2 dc = {(b >> 2 & 1) * vdd}\nalter vb3 dc = {(b >> 3 & 1) * vdd}\n"
        "op\nac dec 40 10meg 20g\nlet gain = (v(outp) - v(outn)) / (v(inp) - v(inn))\n"
        "let ph = 180 / pi * cph(gain)\nlet mg = mag(gain)\n"
        "meas ac a0_now find mg at=10meg\nmeas ac f45_now when ph=-45\nmeas ac g45_now find mg when ph=-45\n"
        f"echo band{b}_a0 = $&a0_now\necho band{b}_f45 = $&f45_now\necho band{b}_gain45 = $&g45_now\n"
        for b in RING_BANDS)
    # load resistance: the impedance of the off output, with the stage fully switched
    temps_text = "".join(
        f"option temp = {t:g}\nalter vdif dc = -0.4\nalter @vdif[acmag] = 0\nalter @iprobe[acmag] = 1\n"
        "ac lin 1 100k 100k\nlet zoff = mag(v(outn))\n"
        f"echo rl_{k} = $&zoff\n"
        "alter vdif dc = 0\nalter @vdif[acmag] = 1\nalter @iprobe[acmag] = 0\n"
        for k, t in enumerate(temps))
    targets = [0.30 + 0.04 * k for k in range(13)]
    tg = ring_net(2, "tg")
    track_points = "".join(
        f"setplot $dcplot\nmeas dc tk when tgv={level:.3f}\nalter vtrack dc = $&tk\nop\nlet tgop = v({tg})\n"
        "echo track_gate = $&tgop\n"
        f"ac lin 1 {track_hz:.6g} {track_hz:.6g}\nlet cnode = imag(1 / v(outn)) / (2 * pi * {track_hz:.6g})\n"
        "echo track_cap = $&cnode\n"
        for level in targets)
    body = (
        f".control\nset num_threads=1\nalter vctl dc = {vmid:.4f}\n"
        + temps_text + f"option temp = {temps[0]:g}\n"
        + bands
        # tracking unit: tg follows track while fast is held, so a DC sweep of track sets tg
        + "alter vb0 dc = {0}\nalter vb1 dc = {0}\nalter vb2 dc = {0}\nalter vb3 dc = 0\n".format(vdd)
        + "alter @vdif[acmag] = 0\nalter @iprobe[acmag] = 1\n"
        + "alter vtrack dc = 0\nop\nac lin 1 {0:.6g} {0:.6g}\nlet coff = imag(1 / v(outn)) / (2 * pi * {0:.6g})\n".format(track_hz)
        + "echo track_off = $&coff\n"
        + "dc vtrack 0 {0} 0.001\nlet tgv = v({1})\nset dcplot = $curplot\n".format(vdd, tg)
        + track_points
        # starved ramp of the gate, then the fast switch-back
        + f"tran 50n 47u 0 50n\nwrdata track_ramp.dat v({tg})\nlet tgt = v({tg})\n"
        f"meas tran fall_start when tgt={0.9 * vdd:.4f} fall=last\n"
        f"meas tran fall_end when tgt={0.1 * vdd:.4f} fall=last\n"
        "let fast_ns = (fall_end - fall_start) * 1e9\necho track_fast_ns = $&fast_ns\n"
        ".endc")
    output, cpu = simulate(folder, "stage", deck("Ambraq model bench: ring stage", "model_stage.sp", body,
                                                 header(folder, temps[0])))
    result = {"cpu": cpu}
    for b in RING_BANDS:
        result[f"a0_{b}"] = printed(output, f"band{b}_a0")
        result[f"f45_{b}"] = printed(output, f"band{b}_f45")
        result[f"gain45_{b}"] = printed(output, f"band{b}_gain45")
    result["rl"] = []
    for k, t in enumerate(temps):
        rl = printed(output, f"rl_{k}")
        if rl <= 0:
            raise MeasureError(f"stage at {t:g} C: load {rl} Ohm")
        result["rl"].append((t, rl))
    result["track_off"] = printed(output, "track_off")
    result["track_fast_ns"] = printed(output, "track_fast_ns")
    gates = re.findall(r"(?m)^track_gate = (\S+)", output)
    caps = re.findall(r"(?m)^track_cap = (\S+)", output)
    if len(gates) != len(caps):
        raise MeasureError("tracking-unit gate and capacitance lines do not pair up")
    points = [(float(g), float(c)) for g, c in zip(gates, caps)]
    if len(points) < 10:
        raise MeasureError(f"{len(points)} tracking-unit points, the sweep failed")
    result["track_points"] = sorted(points)
    time, data = measure.read_wrdata(Path(folder) / "track_ramp.dat", (tg,))
    result["track_ramp"] = (time, data[tg])
    return result


# The chain's sine runs at these multiples of the stage's small-signal wp; the 45-degree point
# is interpolated between them, or carried on up to CHAIN_REACH beyond.
CHAIN_FACTORS = (1.0, 1.06)
CHAIN_CYCLES = 6
CHAIN_REACH = 0.15


def lag_deg(first, second):
    """Lag in degrees of the fundamental `second` behind `first`, within -180 to 180."""
    return (math.degrees(np.angle(first) - np.angle(second)) + 180.0) % 360.0 - 180.0


def wp_from_lags(points, reach=CHAIN_REACH):
    """Frequency where the lag reaches 45 degrees, on a straight line through [(Hz, degrees)];
    between two points or at most `reach` (relative) beyond the nearer one."""
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError(f"{len(points)} lag points, two or more needed")
    freq = np.array([p[0] for p in points], dtype=float)
    lag = np.array([p[1] for p in points], dtype=float)
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(lag))) or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"lag points {points} are not finite and distinct")
    if np.any(np.diff(lag) <= 0):
        raise MeasureError(f"the lag does not grow with frequency: {points}")
    slope, offset = np.polyfit(freq, lag, 1)
    wp = (45.0 - offset) / slope
    if not freq[0] * (1 - reach) <= wp <= freq[-1] * (1 + reach):
        raise MeasureError(f"45 degrees at {wp * 1e-6:.1f} MHz, beyond {reach:.0%} of the runs at "
                           f"{freq[0] * 1e-6:.1f} to {freq[-1] * 1e-6:.1f} MHz")
    return float(wp)


def chain_run(folder, vdd, vmid, temp, swing, guess):
    """wp of the stage at its large-signal waveforms, in bands 0, 7 and 15 at vmid. A differential
    sine of the ring's swing (`swing`, {band: ring_swing()}) drives the ring opened at its closure,
    each output loaded as a ring node. The lag of the first stage behind the sine gives the
    describing-function wp; the lag of the third behind the second, which is driven by stage
    waveforms as in the ring and loaded by the fourth, gives the chain wp. Each is interpolated
    over runs at CHAIN_FACTORS times `guess` ({band: Hz})."""
    body = [".control", "set num_threads=1", f"alter vctl dc = {vmid:.4f}"]
    runs = []
    for band in RING_BANDS:
        body += [f"alter vb{bit} dc = {(band >> bit & 1) * vdd}" for bit in range(4)]
        amplitude, common = swing[band]["amplitude"], swing[band]["common"]
        for k, factor in enumerate(CHAIN_FACTORS):
            f = guess[band] * factor
            step = 1 / f / 50
            name = f"chain_{band}_{k}.dat"
            body += [f"alter @vsp[sin] = [ {common:.5f} {amplitude / 2:.5f} {f:.6g} ]",
                     f"alter @vsn[sin] = [ {common:.5f} {-amplitude / 2:.5f} {f:.6g} ]",
                     f"tran {step:.4g} {(CHAIN_CYCLES + 0.2) / f:.4g} 0 {step:.4g}",
                     f"wrdata {name} v(inp) v(inn) v(ap) v(an) v(bp) v(bn) v(cp) v(cn)"]
            runs.append((band, f, name))
    body.append(".endc")
    output, cpu = simulate(folder, "chain", deck("Ambraq model bench: stage chain", "model_stage_chain.sp",
                                                 "\n".join(body), header(folder, temp)))
    result = {"cpu": cpu}
    lags = {band: {"sine": [], "chain": []} for band in RING_BANDS}
    for band, f, name in runs:
        time, data = measure.read_wrdata(Path(folder) / name, ("inp", "inn", "ap", "an", "bp", "bn", "cp", "cn"))
        start, end = (CHAIN_CYCLES - 3) / f, CHAIN_CYCLES / f
        wave = {node: fundamental(time, data[f"{node}p"] - data[f"{node}n"], start, end, 3)
                for node in ("in", "a", "b", "c")}
        lags[band]["sine"].append((f, lag_deg(wave["in"], wave["a"])))
        lags[band]["chain"].append((f, lag_deg(wave["b"], wave["c"])))
        result[f"chain_gain_{band}_{f:.0f}"] = abs(wave["c"]) / abs(wave["b"])
    for band in RING_BANDS:
        result[f"wp_sine_{band}"] = wp_from_lags(lags[band]["sine"])
        result[f"wp_chain_{band}"] = wp_from_lags(lags[band]["chain"])
        result[f"lags_{band}"] = lags[band]
    return result


def track_curve(points, c_off, ramp_time, ramp_gate, track_edge, fractions=11, stop=None):
    """Capacitance of the tracking unit against ramp time, as a fraction of its full value, at
    `fractions` equal steps of the ramp. The ramp ends where the gate reaches 90% of its final
    value. Returns (ramp seconds, [fraction at k/(fractions-1) of the ramp])."""
    gate = np.array([p[0] for p in points])
    cap = np.array([p[1] for p in points]) - c_off
    order = np.argsort(gate)
    gate, cap = gate[order], cap[order]
    full = cap[-1]
    if full <= 0:
        raise MeasureError(f"tracking unit adds {full * 1e15:.2f} fF when on")
    time = np.asarray(ramp_time, dtype=float)
    tg = np.asarray(ramp_gate, dtype=float)
    after = (time >= track_edge) & (time < (stop if stop is not None else time[-1] + 1))
    if not np.any(after):
        raise MeasureError("the ramp run ends before the track edge")
    final = tg[after].max()
    crossing = np.nonzero(after & (tg >= 0.9 * final))[0]
    if crossing.size == 0:
        raise MeasureError("the tracking gate did not reach 90% in the ramp run")
    ramp = time[crossing[0]] - track_edge
    curve = []
    for k in range(fractions):
        t = track_edge + ramp * k / (fractions - 1)
        g = float(np.interp(t, time, tg))
        curve.append(float(np.clip(np.interp(g, gate, cap) / full, 0.0, 1.0)))
    return ramp, curve


def window_grid(fractions):
    """Steps of a sweep from vlo to vhi on which vmid falls within a thousandth of a step:
    (steps, index of vmid)."""
    span = fractions["vhi"] - fractions["vlo"]
    if span <= 0:
        raise MeasureError(f"window from {fractions['vlo']:g} to {fractions['vhi']:g} of vdd")
    for steps in range(2, 25):
        index = (fractions["vmid"] - fractions["vlo"]) / span * steps
        if abs(index - round(index)) < 1e-3 and 0 < round(index) < steps:
            return steps, int(round(index))
    raise MeasureError(f"vmid at {fractions['vmid']:g} of vdd lies on no grid of 2 to 24 steps from vlo to vhi")


def cp_currents(output, codes, steps, index):
    """{code: {point: {"up": A, "down": A}}} from the `cp_CODE = up... down...` lines of the cp
    run, each with steps + 1 up currents then as many down currents along the sweep."""
    currents = {}
    for code in codes:
        found = re.findall(rf"(?m)^cp_{code} = (.*)$", output)
        if not found:
            raise MeasureError(f"the cp run printed no currents at code {code}")
        fields = found[-1].split()
        if len(fields) != 2 * (steps + 1):
            raise MeasureError(f"code {code}: {len(fields)} currents, {2 * (steps + 1)} expected")
        try:
            values = [float(v) for v in fields]
        except ValueError:
            raise MeasureError(f"code {code}: a current that is not a number in {found[-1]!r}")
        up, down = values[:steps + 1], values[steps + 1:]
        currents[code] = {}
        for point, k in zip(("vlo", "vmid", "vhi"), (0, index, steps)):
            # branch currents flow into the 0 V sources: up pushes into out, down pulls
            pair = {"up": up[k], "down": -down[k]}
            if not (math.isfinite(pair["up"]) and math.isfinite(pair["down"])) or min(pair.values()) <= 0:
                raise MeasureError(f"code {code} at {point}: up {pair['up']:g} A, down {pair['down']:g} A")
            currents[code][point] = pair
    return currents


def cp_run(folder, vdd, fractions, codes=(32,)):
    """Up and down current at vlo, vmid and vhi at every code from the smallest to the largest
    asked and at code 32, the off current, the filter's R, C1 and drawn C2, and the vctrl load of
    the window comparators and a cp output."""
    codes = sorted(set(codes) | {32})
    if codes[0] < 1 or codes[-1] > 63:
        raise MeasureError(f"cp codes {codes[0]} to {codes[-1]}, outside 1 to 63")
    steps, index = window_grid(fractions)
    lo, hi = fractions["vlo"] * vdd, fractions["vhi"] * vdd
    # one nested sweep over the window and the codes from the smallest to the largest asked, then
    # code 32; each step starts from the last solution, which is far cheaper than an op per code
    low, high = codes[0], max(code for code in codes if code != 32) if len(codes) > 1 else 32
    span = f"dc vout {lo:.6f} {hi:.6f} {(hi - lo) / steps:.6f}"
    sweeps = f"{span} vcode {low} {high} 1\nlet iup = i(vm1)\nlet idn = i(vm2)\n"
    for code in range(low, high + 1):
        first = (code - low) * (steps + 1)
        sweeps += (f"let u = iup[{first},{first + steps}]\nlet d = idn[{first},{first + steps}]\n"
                   f"echo cp_{code} = $&u $&d\n")
    sweeps += (f"alter vcode dc = 32\n{span}\nlet iup = i(vm1)\nlet idn = i(vm2)\nlet ioff = i(vm3)\n"
               "echo cp_32 = $&iup $&idn\necho cp_off = $&ioff\n")
    codes = sorted(set(range(low, high + 1)) | {32})
    body = (".control\nset num_threads=1\n" + sweeps
            + "ac dec 20 1k 1g\nlet yfilter = -i(vfilter)\nlet zfilter = mag(1 / yfilter)\n"
            "meas ac zhigh find zfilter at=500meg\nmeas ac zlow find zfilter at=10k\n"
            "let c2 = 1 / (2 * pi * 500e6 * zhigh)\nlet c1 = 1 / (2 * pi * 10e3 * zlow) - c2\n"
            "let zseries = 1 / (yfilter - 2 * pi * frequency * j(1) * c2)\nlet rseries = real(zseries)\n"
            "meas ac rzero find rseries at=5meg\n"
            "echo lpf_r = $&rzero\necho lpf_c1 = $&c1\necho lpf_c2 = $&c2\n"
            "alter @vfilter[acmag] = 0\nalter @vwin[acmag] = 1\n"
            "ac lin 1 2meg 2meg\nlet cwin = imag(-i(vwin)) / (2 * pi * 2e6)\n"
            "echo window_load = $&cwin\n"
            "alter @vwin[acmag] = 0\nalter @vcpl[acmag] = 1\n"
            "ac lin 1 2meg 2meg\nlet ccp = imag(-i(vcpl)) / (2 * pi * 2e6)\n"
            "echo cp_load = $&ccp\n.endc")
    output, cpu = simulate(folder, "cp", deck("Ambraq model bench: cp and filter", "model_cp.sp", body, header(folder)))
    result = {"cpu": cpu, "codes": cp_currents(output, codes, steps, index)}
    off = re.findall(r"(?m)^cp_off = (.*)$", output)
    if not off or len(off[-1].split()) != steps + 1:
        raise MeasureError("the cp run printed no off current along its sweep")
    for point in ("vlo", "vmid", "vhi"):
        result[point] = dict(result["codes"][32][point])
    try:
        values = [float(v) for v in off[-1].split()]
    except ValueError:
        raise MeasureError(f"an off current that is not a number in {off[-1]!r}")
    for point, k in zip(("vlo", "vmid", "vhi"), (0, index, steps)):
        result[point]["off"] = values[k]
    for key in ("lpf_r", "lpf_c1", "lpf_c2", "window_load", "cp_load"):
        result[key] = printed(output, key)
    return result


def pfd_run(folder, vdd):
    """Reset overlap (the shorter of the up and down pulses) and the charge into the filter over one
    reference cycle with ref and div aligned. The charge is the trapezoidal integral, since meas integ
    applies Simpson's rules to runs of equal steps and reads the cp current's step-to-step ringing
    as about 2 fC a cycle."""
    body = (".control\nset num_threads=1\ntran 5p 50n 0 50p\n"
            "let upx = v(up) - v(half)\nlet dnx = v(dn) - v(half)\n"
            "meas tran ur when upx=0 rise=1 td=24n\nmeas tran uf when upx=0 fall=1 td=24n\n"
            "meas tran dr when dnx=0 rise=1 td=24n\nmeas tran df when dnx=0 fall=1 td=24n\n"
            "let charge_sum = integ(i(vcharge))\nmeas tran charge_a find charge_sum at=24n\n"
            "meas tran charge_b find charge_sum at=44n\nlet charge = charge_b - charge_a\n"
            "let up_ps = (uf - ur) * 1e12\nlet dn_ps = (df - dr) * 1e12\n"
            "echo up_ps = $&up_ps\necho dn_ps = $&dn_ps\necho charge = $&charge\n.endc")
    output, cpu = simulate(folder, "pfd", deck("Ambraq model bench: pfd and cp", "model_pfd.sp", body, header(folder)))
    return {"cpu": cpu, "up_ps": printed(output, "up_ps"), "dn_ps": printed(output, "dn_ps"),
            "charge": printed(output, "charge")}
